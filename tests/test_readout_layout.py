# =============================================================================
# test_readout_layout.py  read-out layout generator
# =============================================================================
import re
from collections import Counter

import klayout.db as kdb
import pytest

from betony import tech
from betony.checks.layout import read_layout
from betony.column import readout_layout
from betony.column.schematic import readout_ports, render_bitcell, render_readout
from betony.ddcc import layout as ddcc_layout
from betony.primitives.common import nm
from conftest import gates, region

SIZING = "design/column.toml"
MOS = re.compile(r"^X\S+ (?:\S+ ){4}(sg13_lv_nmos|sg13_lv_pmos) w=([\d.]+)u l=([\d.]+)u", re.M)
KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
METALS = {text: metal for metal, text in tech.TEXT_LAYERS.items()}


@pytest.fixture(scope="module")
def ddcc(tmp_path_factory):
    path = tmp_path_factory.mktemp("ddcc") / "ddcc.gds"
    assert ddcc_layout.main(["design/ddcc.toml", "-o", str(path)]) == 0
    return path


@pytest.fixture(scope="module")
def readout(ddcc, tmp_path_factory):
    path = tmp_path_factory.mktemp("readout") / "cim_readout.gds"
    assert readout_layout.main([SIZING, "--ddcc", str(ddcc), "-o", str(path)]) == 0
    return path


def devices(text, times=1):
    """(kind, w, l) in nm of every MOS line of a schematic, times over."""
    return Counter([(KINDS[model], nm(float(w)), nm(float(l))) for model, w, l in MOS.findall(text)] * times)


def labels(layout):
    """(text, metal, point) of every label in the top cell."""
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        metal = METALS.get((info.layer, info.datatype))
        if metal is None:
            continue
        for shape in layout.top_cell().shapes(index).each():
            if shape.is_text():
                found.append((shape.text.string, metal, kdb.Point(shape.text.x, shape.text.y)))
    return found


# ---- devices ------------------------------------------------------------------------------

def test_every_device_at_its_size(readout):
    """The column's sixteen bitcells and the periphery, every finger once; the DDCC's own tests cover it."""
    expected = devices(render_readout(SIZING)) + devices(render_bitcell(SIZING), times=16)
    assert gates(readout, leave_out=["ddcc"]) == expected


def test_capacitor_units(readout):
    layout = read_layout(readout)
    units = [polygon.bbox() for polygon in region(layout, tech.MIM, leave_out=["ddcc"]).each()]
    assert len(units) == 5
    assert {(box.width(), box.height()) for box in units} == {(26000, 26000)}


def test_ddcc_placed_once_as_drawn(readout, ddcc):
    layout = read_layout(readout)
    placed = [instance for cell in layout.each_cell() for instance in cell.each_inst()
              if instance.cell.name == "ddcc"]
    assert len(placed) == 1 and placed[0].parent_cell.name == "cim_readout"
    drawn = read_layout(ddcc)
    for index in drawn.layer_indexes():
        info = drawn.get_info(index)
        own = kdb.Region(drawn.cell("ddcc").begin_shapes_rec(index))
        placed_index = layout.find_layer(info)
        assert placed_index is not None, info
        assert (own ^ kdb.Region(layout.cell("ddcc").begin_shapes_rec(placed_index))).is_empty(), info


# ---- pins -------------------------------------------------------------------------------------

def test_every_pin_and_probed_line_labelled_on_its_metal(readout):
    layout = read_layout(readout)
    found = labels(layout)
    names = Counter(text for text, _, _ in found)
    wanted = readout_ports(16).split() + [f"line{row}" for row in range(16)]
    assert {name: names[name] for name in wanted} == {name: 1 for name in wanted}
    for text, metal, point in found:
        shapes = region(layout, metal)
        assert shapes.interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1))).count() == 1, text


def test_no_label_inside_the_placed_cells_is_repeated_at_the_top(readout):
    """Top-cell labels name only the read-out's pins and its lines."""
    names = {text for text, _, _ in labels(read_layout(readout))}
    assert names == set(readout_ports(16).split()) | {f"line{row}" for row in range(16)}


# ---- bad inputs -------------------------------------------------------------------------------

def test_missing_sizing_fails(ddcc, tmp_path, capsys):
    assert readout_layout.main([str(tmp_path / "none.toml"), "--ddcc", str(ddcc), "-o", str(tmp_path / "r.gds")]) == 1
    assert "not found" in capsys.readouterr().err


def test_garbled_sizing_fails(ddcc, tmp_path, capsys):
    path = tmp_path / "column.toml"
    path.write_text("[readout\nreplica_ports = 16\n")
    assert readout_layout.main([str(path), "--ddcc", str(ddcc), "-o", str(tmp_path / "r.gds")]) == 1
    assert "not valid TOML" in capsys.readouterr().err
    assert not (tmp_path / "r.gds").exists()


@pytest.mark.parametrize("old,new,message", [
    ("devices = { MDP = 1 }", "devices = { MDP = 2 }", "one finger"),
    ("devices = { MDP = 1 }", "series  = 2\ndevices = { MDP = 1 }", "2 series gates"),
    ('''kind    = "nmos"
w       = 0.3
l       = 0.13
devices = { MDG = 1 }''', '''kind    = "nmos"
w       = 0.25
l       = 0.13
devices = { MDG = 1 }''', "at least 0.3 um"),
    ("replica_ports = 16", "replica_ports = 14", "groups of 4"),
    ("devices = { CINT = 4 }", "devices = { CINT = 3 }", "rectangle"),
])
def test_sizing_the_drawing_cannot_take_fails(ddcc, column_edited, tmp_path, capsys, old, new, message):
    sizing = column_edited(old, new)
    assert readout_layout.main([str(sizing), "--ddcc", str(ddcc), "-o", str(tmp_path / "r.gds")]) == 1
    assert message in capsys.readouterr().err


def test_missing_ddcc_fails(tmp_path, capsys):
    assert readout_layout.main([SIZING, "--ddcc", str(tmp_path / "ddcc.gds"), "-o", str(tmp_path / "r.gds")]) == 1
    assert "no DDCC layout" in capsys.readouterr().err


def test_ddcc_without_port_pads_fails(ddcc, tmp_path, capsys):
    layout = read_layout(ddcc)
    layout.clear_layer(layout.layer(*tech.METAL3_TEXT))
    bare = tmp_path / "ddcc.gds"
    layout.write(str(bare))
    assert readout_layout.main([SIZING, "--ddcc", str(bare), "-o", str(tmp_path / "r.gds")]) == 1
    assert "no port pads" in capsys.readouterr().err


def test_gds_without_ddcc_cell_fails(tmp_path, capsys):
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    layout.create_cell("other")
    path = tmp_path / "other.gds"
    layout.write(str(path))
    assert readout_layout.main([SIZING, "--ddcc", str(path), "-o", str(tmp_path / "r.gds")]) == 1
    assert "no cell named ddcc" in capsys.readouterr().err
