# =============================================================================
# test_ddcc_layout.py  DDCC layout generator
# =============================================================================
import re
from collections import Counter
from pathlib import Path

import klayout.db as kdb
import pytest

from betony import tech
from betony.ddcc.layout import LONGEST_ROW, build, group_parts, main, parts_of
from betony.ddcc.schematic import PORTS, read_sizing
from betony.primitives.common import R, ParameterError, nm

SIZING = "design/ddcc.toml"
DEVICE_LINE = re.compile(r"^X\S+ .* (sg13_lv_nmos|sg13_lv_pmos) .*\bw=(\S+)u l=(\S+)u", re.M)


@pytest.fixture(scope="module")
def drawn():
    layout, parts = build(Path(__file__).resolve().parents[1] / SIZING)
    return layout, parts


def region(layout, spec):
    top = layout.top_cell()
    return kdb.Region(top.begin_shapes_rec(layout.layer(*spec)))


def gates_by_size(layout):
    """Counts of drawn gates by (w, l) in um, a gate read as Activ under GatPoly."""
    activ = region(layout, tech.ACTIV).merged()
    gates = region(layout, tech.GATPOLY).merged() & activ
    counts = Counter()
    for gate in gates.each():
        box = gate.bbox()
        counts[(box.height() / 1000, box.width() / 1000)] += 1
    return counts


def port_labels(layout):
    """Texts on the Metal3 pin layer of the top cell, name -> point."""
    shapes = layout.top_cell().shapes(layout.layer(*tech.METAL3_PIN))
    return {shape.text.string: shape.text.trans.disp for shape in shapes.each() if shape.is_text()}


# ---- devices ---------------------------------------------------------------------

def test_every_device_is_drawn_with_its_fingers(root):
    sizing = read_sizing(root / SIZING)
    expected = {}
    for group in sizing["group"].values():
        for device, fingers in group["devices"].items():
            expected[device] = (group["kind"], group["w"], group["l"], fingers)
    found = {}
    for part in parts_of(root / SIZING):
        spec = part.spec
        if spec[0] == "pair":
            _, w, l, counts = spec
            for device, fingers in zip(part.name.split("_"), counts):
                found[device] = (part.kind, w, l, fingers)
        elif spec[0] == "mirror":
            _, w, l, devices, _, _ = spec
            for device, fingers in devices:
                found[device] = (part.kind, w, l, fingers)
        else:
            _, w, l, fingers = spec
            found[part.name] = (part.kind, w, l, fingers)
    assert found == expected


def test_drawn_gates_match_the_subcircuits(drawn):
    """Each gate drawn, dummies too, is one device line of a part's subcircuit."""
    layout, parts = drawn
    expected = Counter()
    for part in parts:
        for _, w, l in DEVICE_LINE.findall(part.primitive.subckt):
            expected[(float(w), float(l))] += 1
    assert sum(expected.values()) == 99
    assert gates_by_size(layout) == expected


def test_finger_count_redraws_the_layout(root, tmp_path, edited):
    path = edited("M9 = 6, M10 = 6", "M9 = 6, M10 = 3")
    before = gates_by_size(build(root / SIZING)[0])
    after = gates_by_size(build(path)[0])
    assert before[(4.5, 1.5)] - after[(4.5, 1.5)] == 3


def test_bias_mirror_is_folded_into_rows(drawn):
    _, parts = drawn
    bias = [part for part in parts if part.name == "bias"][0]
    assert bias.spec[-1] == 3
    cell = bias.primitive.cell
    rows = sorted(cell.layout().cell(index).name for index in cell.each_child_cell())
    assert rows == ["ddcc_bias_row1", "ddcc_bias_row2", "ddcc_bias_row3"]


def mirror_group(l, fingers):
    """A two-device NMOS mirror group of unit length l um and its nets."""
    group = {"name": "m", "kind": "nmos", "w": 1.0, "l": l,
             "devices": [{"name": "a", "fingers": fingers - fingers // 2}, {"name": "b", "fingers": fingers // 2}]}
    nets = {"a": ("g", "g", "vss", "vss"), "b": ("out", "g", "vss", "vss")}
    return group, nets


@pytest.mark.parametrize("longer,rows", [(0, 1), (5, 2)])
def test_a_mirror_longer_than_the_longest_row_is_folded(longer, rows):
    """20 fingers exactly as long as the longest row stay in one; one grid step longer, they fold."""
    pitch = LONGEST_ROW // 20
    l = (pitch - 2 * R["Cnt.f"] - R["Cnt.a"] + longer) / 1000
    group, nets = mirror_group(l, 20)
    (part,) = group_parts(group, nets)
    assert 20 * (nm(l) + 2 * R["Cnt.f"] + R["Cnt.a"]) - LONGEST_ROW == 20 * longer
    assert part.spec[0] == "mirror" and part.spec[-1] == rows


def test_one_top_cell_with_caps_and_rings(drawn):
    layout, _ = drawn
    assert [cell.name for cell in layout.top_cells()] == ["ddcc"]
    assert region(layout, tech.MIM).merged().count() == 3
    assert region(layout, tech.NWELL).merged().count() >= 1


# ---- ports -------------------------------------------------------------------------

def test_every_port_is_labelled_on_metal3(drawn):
    layout, _ = drawn
    top = layout.top_cell()
    metal3 = region(layout, tech.METAL3)
    labels = port_labels(layout)
    assert sorted(labels) == sorted(PORTS.split())
    for name, point in labels.items():
        assert metal3.interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1))).count() == 1, name


def test_ports_lie_in_schematic_order_along_the_left_edge(drawn):
    layout, _ = drawn
    top = layout.top_cell()
    labels = port_labels(layout)
    xs = {point.x for point in labels.values()}
    assert len(xs) == 1
    assert min(xs) <= top.bbox().left + 2000


# ---- sizing file -------------------------------------------------------------------

def test_missing_sizing_file_fails(tmp_path, capsys):
    assert main([str(tmp_path / "none.toml"), "-o", str(tmp_path / "ddcc.gds")]) == 1
    assert "sizing file not found" in capsys.readouterr().err
    assert not (tmp_path / "ddcc.gds").exists()


def test_garbled_sizing_file_fails(tmp_path, capsys):
    path = tmp_path / "ddcc.toml"
    path.write_text("[group.input\nkind = nmos\n")
    assert main([str(path), "-o", str(tmp_path / "ddcc.gds")]) == 1
    assert "not valid TOML" in capsys.readouterr().err


@pytest.mark.parametrize("old,new,match", [
    ("w       = 7.5", "w       = \"wide\"", "w"),
    ("M1 = 4, M2 = 4,", "M1 = 4,", "without a size"),
    ("M9 = 6, M10 = 6", "M9 = 6, M10 = 0", "whole number|at least"),
    ("kind    = \"pmos\"\nw       = 4.5", "kind    = \"pfet\"\nw       = 4.5", "unknown device type"),
    ("w       = 7.5", "series  = 2\nw       = 7.5", "no series gates"),
])
def test_bad_sizing_fails(root, tmp_path, edited, capsys, old, new, match):
    path = edited(old, new)
    assert main([str(path), "-o", str(tmp_path / "ddcc.gds")]) == 1
    assert re.search(match, capsys.readouterr().err)
