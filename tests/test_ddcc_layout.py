# =============================================================================
# test_ddcc_layout.py  DDCC layout generator
# =============================================================================
import re
from collections import Counter
from pathlib import Path
from types import SimpleNamespace

import klayout.db as kdb
import pytest

from betony import tech
import betony.ddcc.layout as ddcc_layout
from betony.ddcc.layout import (RATIO, ROW_LENGTHS, build, fold_rows, group_parts, main, pack_rows, parts_of,
                                 sized_groups)
from betony.ddcc.schematic import PORTS, read_sizing
from betony.primitives.common import R, ParameterError, nm

SIZING = "design/ddcc.toml"
GROUPS = read_sizing(Path(__file__).resolve().parents[1] / SIZING)["group"]
OUTPUT = (GROUPS["output"]["w"], GROUPS["output"]["l"])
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
    for part in parts_of(sized_groups(root / SIZING), ROW_LENGTHS[0]):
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
            _, w, l, fingers = spec[:4]
            found[part.name] = (part.kind, w, l, fingers)
    assert found == expected


def test_drawn_gates_match_the_subcircuits(drawn):
    """Each gate drawn, dummies too, is one device line of a part's subcircuit."""
    layout, parts = drawn
    expected = Counter()
    for part in parts:
        for _, w, l in DEVICE_LINE.findall(part.primitive.subckt):
            expected[(float(w), float(l))] += 1
    fingers = sum(sum(group["devices"].values()) for group in GROUPS.values() if group["kind"] != "cmim")
    dummies = sum(2 * (part.spec[-1] if part.spec[0] == "mirror" else 1) for part in parts
                  if part.spec[0] in ("mirror", "pair"))
    assert sum(expected.values()) == fingers + dummies
    assert gates_by_size(layout) == expected


def test_finger_count_redraws_the_layout(root, tmp_path, edited):
    path = edited("M9 = 6, M10 = 6", "M9 = 6, M10 = 3")
    before = gates_by_size(build(root / SIZING)[0])
    after = gates_by_size(build(path)[0])
    assert before[OUTPUT] - after[OUTPUT] == 3


def test_bias_mirror_is_folded_into_an_odd_number_of_rows(drawn):
    _, parts = drawn
    bias = [part for part in parts if part.name == "bias"][0]
    count = bias.spec[-1]
    assert count > 1 and count % 2 == 1
    cell = bias.primitive.cell
    rows = sorted(cell.layout().cell(index).name for index in cell.each_child_cell())
    assert rows == sorted(f"ddcc_bias_row{index + 1}" for index in range(count))


def mirror_group(l, fingers):
    """A two-device NMOS mirror group of unit length l um and its nets."""
    group = {"name": "m", "kind": "nmos", "w": 1.0, "l": l,
             "devices": [{"name": "a", "fingers": fingers - fingers // 2}, {"name": "b", "fingers": fingers // 2}]}
    nets = {"a": ("g", "g", "vss", "vss"), "b": ("out", "g", "vss", "vss")}
    return group, nets


@pytest.mark.parametrize("longer,rows", [(0, 1), (5, 3)])
def test_a_mirror_longer_than_the_row_is_folded_into_three(longer, rows):
    """18 fingers and 2 dummies exactly as long as the row stay in one; one grid step longer, they fold."""
    longest = 100000
    pitch = longest // 20
    l = (pitch - 2 * R["Cnt.f"] - R["Cnt.a"] + longer) / 1000
    group, nets = mirror_group(l, 18)
    (part,) = group_parts(group, nets, longest)
    assert 20 * (nm(l) + 2 * R["Cnt.f"] + R["Cnt.a"]) - longest == 20 * longer
    assert part.spec[0] == "mirror" and part.spec[-1] == rows


@pytest.mark.parametrize("fingers,rows", [(24, 7), (29, 9), (12, 3), (13, 5)])
def test_a_fold_takes_the_fewest_odd_rows_that_fit(fingers, rows):
    """Rows of ceil(fingers / rows) + 2 fingers at a 10 um pitch in 60 um hold at most 4 fingers."""
    pitch = 10000
    length = pitch - 2 * R["Cnt.f"] - R["Cnt.a"]
    assert fold_rows(fingers, length, 60000) == rows


def test_a_fold_leaves_two_fingers_in_a_row():
    length = 100000 - 2 * R["Cnt.f"] - R["Cnt.a"]
    assert fold_rows(6, length, 60000) == 3


def stand_in(name, width):
    """A part of the given width, as far as the row packer reads one."""
    cell = SimpleNamespace(bbox=lambda: kdb.Box(0, 0, width, 1))
    return SimpleNamespace(name=name, primitive=SimpleNamespace(cell=cell))


@pytest.mark.parametrize("widths,rows", [
    ((30, 50, 20), [["b"], ["a", "c"]]),
    ((50, 30, 20), [["a"], ["b", "c"]]),
    ((40, 40, 17), [["a", "c"], ["b"]]),
    ((40, 40, 18), [["a"], ["b"], ["c"]]),
])
def test_rows_take_the_longest_part_first_and_keep_the_order(widths, rows):
    """Rows of 60 um with 2 um between parts: 40 + 2 + 17 fits, 40 + 2 + 18 does not."""
    parts = [stand_in(name, width * 1000) for name, width in zip("abc", widths)]
    packed = pack_rows(parts, 60000 - 1000)
    assert [[part.name for part in row] for row in packed] == rows


def fake_outlines(monkeypatch, boxes):
    """build_at replaced by one drawing a bare outline for each row length in boxes."""
    def drawn(_, longest):
        if boxes[longest] is None:
            raise ParameterError("no room")
        layout = kdb.Layout()
        cell = layout.create_cell("ddcc")
        width, height = boxes[longest]
        cell.shapes(layout.layer(1, 0)).insert(kdb.Box(0, 0, width, height))
        return layout, [longest]
    monkeypatch.setattr(ddcc_layout, "ROW_LENGTHS", list(boxes))
    monkeypatch.setattr(ddcc_layout, "build_at", drawn)


@pytest.mark.parametrize("boxes,chosen", [
    ({1: (100, 60), 2: (90, 60), 3: (80, 80)}, 2),
    ({1: (80, 80), 2: (90, 60), 3: (100, 60)}, 2),
    ({1: (120, 40), 2: (100, 50), 3: (None)}, 2),
    ({1: (100, 50), 2: (101, 40), 3: (80, 90)}, 1),
])
def test_the_least_outline_within_the_ratio_is_kept(root, monkeypatch, boxes, chosen):
    """120 by 40 and 101 by 40 lie past 2:1, 100 by 50 exactly on it."""
    fake_outlines(monkeypatch, boxes)
    _, parts = build(root / SIZING)
    assert parts == [chosen]


def test_no_outline_within_the_ratio_fails(root, monkeypatch):
    fake_outlines(monkeypatch, {1: (121, 60), 2: None})
    with pytest.raises(ParameterError, match="within 2:1"):
        build(root / SIZING)


def test_a_bias_unit_longer_than_every_row_fails(edited):
    bias = GROUPS["bias"]
    path = edited(f"w       = {bias['w']}\nl       = {bias['l']}", f"w       = {bias['w']}\nl       = 170.0")
    with pytest.raises(ParameterError, match="within 2:1"):
        build(path)


def test_every_outline_lies_within_the_ratio(drawn):
    layout, _ = drawn
    box = layout.top_cell().bbox()
    assert max(box.width(), box.height()) <= RATIO * min(box.width(), box.height())


def test_one_top_cell_with_caps_and_rings(drawn):
    layout, _ = drawn
    assert [cell.name for cell in layout.top_cells()] == ["ddcc"]
    assert region(layout, tech.MIM).merged().count() == sum(GROUPS["compensation"]["devices"].values())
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
    (f"w       = {GROUPS['input']['w']}", "w       = \"wide\"", "w"),
    ("M1 = 4, M2 = 4,", "M1 = 4,", "without a size"),
    ("M9 = 6, M10 = 6", "M9 = 6, M10 = 0", "whole number|at least"),
    ("[group.output]\nkind    = \"pmos\"", "[group.output]\nkind    = \"pfet\"", "unknown device type"),
    ("[group.input]\n", "[group.input]\nseries  = 2\n", "no series gates"),
])
def test_bad_sizing_fails(root, tmp_path, edited, capsys, old, new, match):
    path = edited(old, new)
    assert main([str(path), "-o", str(tmp_path / "ddcc.gds")]) == 1
    assert re.search(match, capsys.readouterr().err)
