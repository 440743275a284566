# =============================================================================
# test_labels.py  port labels on the pin and text purposes
# =============================================================================
from pathlib import Path

import klayout.db as kdb
import pytest

from betony import tech
from betony.column import layout as column_layout
from betony.column.schematic import BITCELL_PORTS, column_ports
from betony.ddcc import layout as ddcc_layout
from betony.ddcc.schematic import PORTS
from betony.primitives import cases
from betony.views.pins import subckt_ports

ROOT = Path(__file__).resolve().parents[1]
CASES = sorted((ROOT / "tests/cases/primitives").glob("*.toml"))


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Every case, the DDCC and the column cells built into GDS files, as name -> (path, ports)."""
    folder = tmp_path_factory.mktemp("gds")
    assert cases.main([str(path) for path in CASES] + ["--gds", str(folder)]) == 0
    assert ddcc_layout.main([str(ROOT / "design/ddcc.toml"), "-o", str(folder / "ddcc.gds")]) == 0
    assert column_layout.main([str(ROOT / "design/column.toml"), "--bitcell", str(folder / "bitcell.gds"),
                               "--column", str(folder / "cim_column.gds")]) == 0
    result = {"ddcc": (folder / "ddcc.gds", PORTS.split()),
              "bitcell": (folder / "bitcell.gds", BITCELL_PORTS.split()),
              "cim_column": (folder / "cim_column.gds", column_ports(16).split())}
    for path in CASES:
        result[path.stem] = (folder / f"{path.stem}.gds", subckt_ports(path.with_suffix(".spice"), path.stem))
    return result


def read(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout


def texts(layout, spec):
    """Texts of the top cell on one layer, as a set of (text, x, y)."""
    index = layout.find_layer(kdb.LayerInfo(*spec))
    if index is None:
        return set()
    shapes = layout.top_cell().shapes(index).each(kdb.Shapes.STexts)
    return {(shape.text.string, shape.text.trans.disp.x, shape.text.trans.disp.y) for shape in shapes}


def unpaired(layout, ports):
    """Ports whose label is missing from the pin or the text purpose of its metal, or lies apart."""
    problems = []
    for port in ports:
        places = {}
        for metal in tech.PIN_LAYERS:
            pin = {(x, y) for text, x, y in texts(layout, tech.PIN_LAYERS[metal]) if text == port}
            text = {(x, y) for text, x, y in texts(layout, tech.TEXT_LAYERS[metal]) if text == port}
            if pin or text:
                places[metal] = (pin, text)
        if not places:
            problems.append(f"{port}: no label")
        for metal, (pin, text) in places.items():
            if pin != text:
                problems.append(f"{port}: on {metal} pin at {sorted(pin)}, text at {sorted(text)}")
    return problems


def drop_text(layout, spec, port):
    shapes = layout.top_cell().shapes(layout.layer(*spec))
    for shape in list(shapes.each(kdb.Shapes.STexts)):
        if shape.text.string == port:
            shapes.erase(shape)
            return
    raise AssertionError(f"no label {port} on {spec}")


# ---- built layouts ---------------------------------------------------------------

def test_every_cell_is_built(built):
    assert len(built) == len(CASES) + 3
    assert built["ddcc"][1] == ["y1", "y2", "y3", "x", "z", "ibias", "vdd", "vss"]


@pytest.mark.parametrize("name", ["ddcc", "bitcell", "cim_column"] + [path.stem for path in CASES])
def test_every_port_is_labelled_on_pin_and_text(built, name):
    path, ports = built[name]
    assert unpaired(read(path), ports) == []


def test_ddcc_texts_lie_on_metal3(built):
    path, ports = built["ddcc"]
    layout = read(path)
    assert sorted(text for text, _, _ in texts(layout, tech.METAL3_TEXT)) == sorted(ports)
    assert texts(layout, tech.METAL3_TEXT) == texts(layout, tech.METAL3_PIN)


# ---- the check itself --------------------------------------------------------------

@pytest.mark.parametrize("purpose", [tech.PIN_LAYERS, tech.TEXT_LAYERS])
def test_a_label_missing_from_one_purpose_is_found(built, purpose):
    path, ports = built["ddcc"]
    layout = read(path)
    drop_text(layout, purpose[tech.METAL3], "z")
    assert [problem.split(":")[0] for problem in unpaired(layout, ports)] == ["z"]


def test_a_label_missing_from_both_purposes_is_found(built):
    path, ports = built["mos_n1"]
    layout = read(path)
    layer, port = next((metal, text) for metal in tech.PIN_LAYERS
                       for text, _, _ in texts(layout, tech.PIN_LAYERS[metal]))
    drop_text(layout, tech.PIN_LAYERS[layer], port)
    drop_text(layout, tech.TEXT_LAYERS[layer], port)
    assert unpaired(layout, ports) == [f"{port}: no label"]


def test_a_text_moved_off_its_pin_is_found(built):
    path, ports = built["ddcc"]
    layout = read(path)
    shapes = layout.top_cell().shapes(layout.layer(*tech.METAL3_TEXT))
    shape = next(shape for shape in shapes.each(kdb.Shapes.STexts) if shape.text.string == "vdd")
    shape.text = shape.text.moved(kdb.Vector(0, 5))
    assert [problem.split(":")[0] for problem in unpaired(layout, ports)] == ["vdd"]
