# =============================================================================
# test_column_layout.py  bitcell and column layout generator
# =============================================================================
from collections import Counter

import klayout.db as kdb
import pytest

from betony import tech
from betony.checks import latchup
from betony.checks.layout import read_layout
from betony.column import layout as column_layout
from betony.column.layout import check_tie_reach, tie_reach
from betony.column.schematic import read_sizing
from betony.primitives.common import ParameterError, nm
from conftest import gates, region

SIZING = "design/column.toml"
LAYERS = {"Activ": tech.ACTIV, "pSD": tech.PSD, "NWell": tech.NWELL}


def build(sizing, folder):
    bitcell, column = folder / "bitcell.gds", folder / "cim_column.gds"
    status = column_layout.main([str(sizing), "--bitcell", str(bitcell), "--column", str(column)])
    return status, bitcell, column


def expected(sizing_path, rows=1):
    sizing = read_sizing(sizing_path)
    result = Counter()
    for group in sizing["group"].values():
        for fingers in group["devices"].values():
            result[(group["kind"], nm(group["w"]), nm(group["l"]))] += fingers * group.get("series", 1) * rows
    return result


def pins(path, layer):
    """Label text -> pin box of the top cell on one metal."""
    layout = read_layout(path)
    top = layout.top_cell()
    boxes = [shape.box for shape in top.shapes(layout.layer(*tech.PIN_LAYERS[layer])).each(kdb.Shapes.SBoxes)]
    result = {}
    for shape in top.shapes(layout.layer(*tech.TEXT_LAYERS[layer])).each(kdb.Shapes.STexts):
        point = shape.text.trans.disp.to_p()
        result[shape.text.string] = next(box for box in boxes if box.contains(point))
    return result, top.bbox()


# ---- devices ---------------------------------------------------------------------------

@pytest.mark.parametrize("edit", [None, ("w       = 0.3\nl       = 0.13", "w       = 0.45\nl       = 0.2")])
def test_every_device_with_its_size(root, column_edited, tmp_path, edit):
    sizing = root / SIZING if edit is None else column_edited(*edit)
    status, bitcell, column = build(sizing, tmp_path)
    assert status == 0
    assert gates(bitcell) == expected(sizing)
    assert gates(column) == expected(sizing, rows=16)


@pytest.mark.parametrize("series, w, l", [(1, 0.3, 8.0), (1, 0.2, 10.0), (2, 0.2, 5.0), (16, 0.2, 0.5),
                                          (20, 0.2, 0.3), (24, 0.2, 0.15)])
def test_input_device_of_series_gates(input_sized, tmp_path, series, w, l):
    sizing = input_sized(series, w, l)
    status, bitcell, column = build(sizing, tmp_path)
    assert status == 0
    assert gates(bitcell)[("nmos", nm(w), nm(l))] == series
    assert gates(bitcell) == expected(sizing)
    assert gates(column) == expected(sizing, rows=16)


def test_series_gates_are_one_poly_net(input_sized, tmp_path):
    """The input's gates and its pad form one poly shape, apart from the latch's and the select's."""
    status, bitcell, _ = build(input_sized(16, 0.2, 0.5), tmp_path)
    assert status == 0
    layout = read_layout(bitcell)
    poly = kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(*tech.GATPOLY))).merged()
    channels = poly & kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(*tech.ACTIV)))
    long_gates = [polygon for polygon in channels.each() if polygon.bbox().width() == 500]
    assert len(long_gates) == 16
    owners = {next(index for index, shape in enumerate(poly.each()) if shape.bbox().contains(gate.bbox().center()))
              for gate in long_gates}
    assert len(owners) == 1


def test_long_pull_down_of_the_fault_is_drawn(root, column_edited, tmp_path):
    sizing = column_edited("devices = { MN1 = 1, MN2 = 1 }", "devices = { MN2 = 1 }\n\n"
                           "[group.pulldown_q]\nkind    = \"nmos\"\nw       = 0.15\nl       = 6.0\n"
                           "devices = { MN1 = 1 }")
    status, bitcell, _ = build(sizing, tmp_path)
    assert status == 0
    assert gates(bitcell)[("nmos", 150, 6000)] == 1


# ---- pins -------------------------------------------------------------------------------

def test_bitcell_pins(root, tmp_path):
    _, bitcell, _ = build(root / SIZING, tmp_path)
    metal1, _ = pins(bitcell, tech.METAL1)
    metal2, _ = pins(bitcell, tech.METAL2)
    assert sorted(metal1) == ["in", "wl"]
    assert sorted(metal2) == ["bl", "blb", "cl", "vdd", "vss"]


def test_word_lines_reach_the_right_edge_and_inputs_the_left(root, tmp_path):
    _, _, column = build(root / SIZING, tmp_path)
    metal1, outline = pins(column, tech.METAL1)
    assert sorted(metal1) == sorted([f"wl[{row}]" for row in range(16)] + [f"in[{row}]" for row in range(16)])
    assert all(metal1[f"wl[{row}]"].right == outline.right for row in range(16))
    assert all(metal1[f"in[{row}]"].left == outline.left for row in range(16))
    heights = [metal1[f"wl[{row}]"].center().y for row in range(16)]
    assert heights == sorted(heights)


def test_column_lines_run_the_whole_height(root, tmp_path):
    _, _, column = build(root / SIZING, tmp_path)
    layout = read_layout(column)
    metal2 = region(layout, tech.METAL2)
    outline = layout.top_cell().bbox()
    metal, _ = pins(column, tech.METAL2)
    for net in ("bl", "blb", "cl", "vdd", "vss"):
        x = metal[net].center().x
        line = metal2.interacting(kdb.Region(kdb.Box(x - 1, metal[net].bottom, x + 1, metal[net].top)))
        assert line.count() == 1
        assert line.bbox().height() >= outline.height() - 2 * nm(tech.rule("NW.c")) - 1000


# ---- ties -----------------------------------------------------------------------------------

def test_tie_reach_at_the_limit_passes():
    check_tie_reach(nm(tech.rule("LU.b")))


def test_tie_reach_one_step_past_the_limit_fails():
    with pytest.raises(ParameterError, match="LU.b"):
        check_tie_reach(nm(tech.rule("LU.b")) + nm(tech.GRID))


def test_cell_height_for_the_limit():
    height = (nm(tech.rule("LU.b")) - tie_reach(0)) // 2
    check_tie_reach(tie_reach(height))
    with pytest.raises(ParameterError):
        check_tie_reach(tie_reach(height + nm(tech.GRID)))


def test_tie_reach_against_own_measurement(root, tmp_path):
    _, _, column = build(root / SIZING, tmp_path)
    layout = read_layout(column)
    finding = latchup.measure(layout, layout.top_cell(), LAYERS)
    _, cell = column_layout.build(root / SIZING)
    assert finding.passed
    assert finding.figure == pytest.approx(tie_reach(cell.height) / 1000, abs=0.005)


# ---- bad input ----------------------------------------------------------------------------

def test_missing_sizing_file_fails(tmp_path, capsys):
    assert build(tmp_path / "none.toml", tmp_path)[0] == 1
    assert "not found" in capsys.readouterr().err


def test_garbled_sizing_file_fails(tmp_path, capsys):
    path = tmp_path / "column.toml"
    path.write_text("kit = \"ihp-sg13g2\"\n[column\nrows = 16\n")
    assert build(path, tmp_path)[0] == 1
    assert "not valid TOML" in capsys.readouterr().err


@pytest.mark.parametrize("old, new, message", [
    ("devices = { MRQ = 1 }", "devices = { MRQ = 2 }", "one finger"),
    ("kit = \"ihp-sg13g2\"", "kit = \"nokit\"", "unknown kit"),
    ("rows = 16", "rows = 14", "groups of 4"),
    ("devices = { MRQ = 1 }", "series  = 2\ndevices = { MRQ = 1 }", "series gates for MRI alone"),
    ("[group.access]\nkind    = \"nmos\"\nw       = 0.15\nl       = 0.13\ndevices = { MA1 = 1, MA2 = 1 }",
     "[group.access]\nkind    = \"nmos\"\nw       = 0.15\nl       = 0.13\ndevices = { MA1 = 1 }\n\n"
     "[group.access_b]\nkind    = \"nmos\"\nw       = 0.15\nl       = 0.2\ndevices = { MA2 = 1 }", "one length"),
])
def test_bad_sizing_fails(column_edited, tmp_path, capsys, old, new, message):
    assert build(column_edited(old, new), tmp_path)[0] == 1
    assert message in capsys.readouterr().err


def test_pull_down_too_long_for_the_ties_fails(column_edited, tmp_path, capsys):
    sizing = column_edited("w       = 0.3\nl       = 0.13", "w       = 0.3\nl       = 10.0")
    assert build(sizing, tmp_path)[0] == 1
    assert "LU.b" in capsys.readouterr().err
