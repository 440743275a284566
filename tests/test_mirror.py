# =============================================================================
# test_mirror.py  mirror finger order, islands and drawing
# =============================================================================
from collections import Counter

import klayout.db as kdb
import pytest

from betony import tech
from betony.primitives import ParameterError
from betony.primitives.mirror import (fold, folded_rows, mirror, mirror_islands, mirror_order, mirror_row, renamed,
                                      mirror_subckt)

GROUPS = [
    ([("MB", 2), ("M5", 5), ("M6", 5), ("M11", 6), ("M12", 6)], "MB"),
    ([("a", 1), ("b", 2), ("c", 2), ("d", 3), ("e", 3)], "a"),
    ([("M9", 6), ("M10", 6)], ""),
    ([("M9", 6), ("M10", 3)], ""),
    ([("M7", 5), ("M8", 5)], "M7"),
    ([("a", 2), ("b", 4)], "a"),
    ([("a", 1), ("b", 1)], ""),
]


def region(cell, spec):
    return kdb.Region(cell.begin_shapes_rec(cell.layout().layer(*spec))).merged()


def centroids(order, positions):
    sums = {}
    for name, x in zip(order, positions):
        sums.setdefault(name, []).append(x)
    return {name: sum(xs) / len(xs) for name, xs in sums.items()}


def check_islands(islands):
    for gates, strips in islands:
        assert len(strips) == len(gates) + 1
        for index, name in enumerate(gates):
            sides = (strips[index], strips[index + 1])
            assert sorted(sides) == sorted(["s", f"d{name}"]), (gates, strips)


@pytest.mark.parametrize("devices,diode", GROUPS)
def test_islands_are_legal(devices, diode):
    order = mirror_order(devices, diode)
    assert Counter(order) == Counter(dict(devices))
    check_islands(mirror_islands(order))
    check_islands(mirror_islands(order, lead="s"))
    row = mirror_row(devices, diode)
    check_islands(row)
    assert Counter(name for gates, _ in row for name in gates) == Counter(dict(devices))
    fingers = []
    for gates, strips in mirror_islands(order):
        assert len(strips) == len(gates) + 1
        for index, name in enumerate(gates):
            sides = (strips[index], strips[index + 1])
            assert sorted(sides) == sorted(["s", f"d{name}"]), (gates, strips)
        fingers += gates
    assert fingers == order


@pytest.mark.parametrize("devices,diode", GROUPS)
def test_order_is_symmetric_where_counts_allow(devices, diode):
    order = mirror_order(devices, diode)
    middle = (len(order) - 1) / 2
    found = centroids(order, [index - middle for index in range(len(order))])
    odd = [name for name, fingers in devices if fingers % 2]
    for name, fingers in devices:
        if fingers % 2 == 0 or len(odd) == 1:
            assert found[name] == pytest.approx(0, abs=1e-9), name
        else:
            assert abs(found[name]) <= len(odd) / 2


def test_diode_finger_in_the_middle():
    order = mirror_order([("a", 1), ("b", 2), ("c", 2), ("d", 3), ("e", 3)], "a")
    assert order[len(order) // 2] == "a"


@pytest.mark.parametrize("devices,diode", GROUPS[:5])
def test_drawn_gates_follow_the_order(layout, devices, diode):
    device = mirror(layout, "m", "nmos", 1.0, 1.0, devices, diode)
    gates = sorted((gate.bbox().center().x for gate in
                    (region(device.cell, tech.GATPOLY) & region(device.cell, tech.ACTIV)).each()))
    dummies, real = gates[:1] + gates[-1:], gates[1:-1]
    order = mirror_order(devices, diode)
    assert len(real) == len(order)
    found = centroids(order, real)
    middle = (real[0] + real[-1]) / 2
    for name, fingers in devices:
        if fingers % 2 == 0:
            assert abs(found[name] - middle) <= tech.GRID / tech.DBU, name
    assert dummies[0] < real[0] and dummies[1] > real[-1]
    islands = len(mirror_row(devices, diode)) + 2
    assert region(device.cell, tech.ACTIV).count() == islands


def test_ports_and_diode_strap(layout):
    device = mirror(layout, "m", "pmos", 1.4, 1.0, [("M7", 5), ("M8", 5)], "M7")
    assert list(device.ports) == ["s", "dM8", "g"]
    metal = region(device.cell, tech.METAL1)
    strap = [poly for poly in metal.each() if poly.bbox().contains(device.ports["g"][1].center())]
    cuts = region(device.cell, tech.CONT) & region(device.cell, tech.ACTIV)
    assert (kdb.Region(strap[0]) & cuts).count() > 0
    assert region(device.cell, tech.NWELL).count() == 1

    plain = mirror(layout, "n", "pmos", 1.26, 1.0, [("M9", 6), ("M10", 6)])
    metal = region(plain.cell, tech.METAL1)
    strap = [poly for poly in metal.each() if poly.bbox().contains(plain.ports["g"][1].center())]
    cuts = region(plain.cell, tech.CONT) & region(plain.cell, tech.ACTIV)
    assert (kdb.Region(strap[0]) & cuts).count() == 0
    assert list(plain.ports) == ["s", "dM9", "dM10", "g"]


def test_subckt_repeats_every_finger():
    text = mirror_subckt("m", "nmos", 2.0, 8.0, [("MB", 2), ("M5", 5)], "MB")
    lines = text.splitlines()
    assert lines[0] == ".subckt m g s dM5 b"
    devices = [line for line in lines if line.startswith("X")]
    assert [line.split()[1] for line in devices] == ["g"] * 2 + ["dM5"] * 5 + ["b"] * 2
    assert all(" m=" not in line and "l=8u" in line for line in devices)


@pytest.mark.parametrize("devices,diode,match", [
    ([], "", "devices must list"),
    ([("a", 2)], "", "at least two"),
    ([("a", 2), ("a", 2)], "", "twice"),
    ([("a", 2), ("b", 0)], "", "whole number"),
    ([("a", 2), ("b", 2.0)], "", "whole number"),
    ([("a", 2), ("b", 2)], "c", "diode device 'c'"),
    ([("a", 2), ("b c", 2)], "", "identifier"),
    ([("a", 2, 1), ("b", 2)], "", "pair"),
])
def test_bad_devices_fail(layout, devices, diode, match):
    with pytest.raises(ParameterError, match=match):
        mirror(layout, "m", "nmos", 1.0, 1.0, devices, diode)


def test_bad_kit_and_dummies_fail(layout):
    with pytest.raises(ParameterError, match="unknown kit 'nokit'"):
        mirror(layout, "m", "nmos", 1.0, 1.0, [("a", 2), ("b", 2)], kit="nokit")
    with pytest.raises(ParameterError, match="dummies"):
        mirror(layout, "m", "nmos", 1.0, 1.0, [("a", 2), ("b", 2)], dummies=0)
    with pytest.raises(ParameterError, match="below the least"):
        mirror(layout, "m", "nmos", 0.295, 1.0, [("a", 2), ("b", 2)])


# ---- mirrors folded into rows ----------------------------------------------------

BIAS = [("MB", 2), ("M5", 5), ("M6", 5), ("M11", 6), ("M12", 6)]


def row_positions(row):
    """x of every gate of a row in finger pitches, an island gap one pitch, centred."""
    names, xs, x = [], [], 0
    for gates, _ in row:
        for name in gates:
            names.append(name)
            xs.append(x)
            x += 1
        x += 1
    middle = (xs[0] + xs[-1]) / 2
    return names, [value - middle for value in xs]


def test_fold_cuts_symmetrically():
    assert fold(list(range(10)), 3) == [[0, 1, 2], [3, 4, 5, 6], [7, 8, 9]]
    assert fold(list(range(7)), 2) == [[0, 1, 2, 3], [4, 5, 6]]
    assert fold(list(range(4)), 1) == [[0, 1, 2, 3]]


@pytest.mark.parametrize("rows", [1, 2, 3, 4, 5, 6, 7, 8, 9])
def test_folded_rows_keep_every_finger_and_centroid(rows):
    result = folded_rows(BIAS, "MB", rows)
    assert len(result) == rows
    fingers = Counter()
    sums = {}
    for row in result:
        check_islands(row)
        names, xs = row_positions(row)
        fingers.update(names)
        for name, x in zip(names, xs):
            sums[name] = sums.get(name, 0) + x
    assert fingers == Counter(dict(BIAS))
    for name, count in BIAS:
        if count % 2 == 0:
            assert sums[name] == pytest.approx(0), (name, rows)


def centroid_sums(devices, diode, rows):
    sums = {}
    for row in folded_rows(devices, diode, rows):
        check_islands(row)
        names, xs = row_positions(row)
        for name, x in zip(names, xs):
            sums[name] = sums.get(name, 0) + x
    return sums


@pytest.mark.parametrize("devices", [[("A", 4), ("B", 4), ("C", 4)], [("M7", 5), ("MP", 1), ("M8", 6)],
                                     [("A", 5), ("B", 5), ("C", 6)]])
@pytest.mark.parametrize("rows", [2, 4, 6])
def test_even_folds_of_an_even_total_centre_even_counts(devices, rows):
    sums = centroid_sums(devices, devices[0][0], rows)
    for name, count in devices:
        if count % 2 == 0:
            assert sums[name] == pytest.approx(0), (name, rows)


@pytest.mark.xfail(strict=True, reason="listed miss miss:primitives:mirror_fold_even_rows: a fold into an even "
                   "number of rows of an odd finger total has middle rows of unequal length")
@pytest.mark.parametrize("devices", [[("A", 3), ("B", 4)], [("A", 2), ("B", 6), ("C", 5)]])
def test_even_folds_of_an_odd_total_centre_even_counts(devices):
    sums = centroid_sums(devices, "", 2)
    assert all(sums[name] == pytest.approx(0) for name, count in devices if count % 2 == 0)


def test_renamed_row_keeps_places_and_renames_drains():
    islands = [(["A", "A"], ["s", "dA", "s"]), (["B"], ["dB", "s"])]
    assert renamed(islands, ["C", "A", "A"]) == [(["C"], ["s", "dC"]), (["A", "A"], ["s", "dA", "s"])]


@pytest.mark.parametrize("segment", [["B", "A", "C"], ["B", "A"], ["B", "A", "A", "A"]])
def test_renamed_row_refuses_a_shared_drain_or_another_length(segment):
    islands = [(["A", "A"], ["s", "dA", "s"]), (["B"], ["dB", "s"])]
    assert renamed(islands, segment) is None


def test_folded_mirror_draws_its_rows(layout):
    device = mirror(layout, "m", "nmos", 1.0, 16.0, BIAS, "MB", rows=3)
    rows = sorted(layout.cell(index).name for index in device.cell.each_child_cell())
    assert rows == ["m_row1", "m_row2", "m_row3"]
    assert region(device.cell, tech.ACTIV).count() >= 3
    lines = [line for line in device.subckt.splitlines() if line.startswith("X")]
    assert len(lines) == 24 + 2 * 3
    gates = region(device.cell, tech.GATPOLY) & region(device.cell, tech.ACTIV)
    assert gates.count() == 24 + 2 * 3
    assert {name for name, _, _ in device.pins} == {"g", "s", "dM5", "dM6", "dM11", "dM12"}
    assert len(device.ties) == 2 * 3


def test_diode_strap_reaches_diode_strips_in_every_row(layout):
    """The gate strap of each row that holds diode fingers contacts their drain strips."""
    device = mirror(layout, "m", "nmos", 1.0, 16.0, BIAS, "MB", rows=3)
    metal = region(device.cell, tech.METAL1)
    cuts = region(device.cell, tech.CONT) & region(device.cell, tech.ACTIV)
    straps = sorted((box for name, _, box in device.pins if name == "g"), key=lambda box: box.center().y)
    holds = [any("MB" in gates for gates, _ in row) for row in folded_rows(BIAS, "MB", 3)]
    assert len(straps) == 3 and holds == [False, True, False]
    for strap_box, diode in zip(straps, holds):
        strap = [poly for poly in metal.each() if poly.bbox().contains(strap_box.center())]
        assert ((kdb.Region(strap[0]) & cuts).count() > 0) == diode


@pytest.mark.parametrize("rows,match", [(0, "rows"), (13, "fewer than two fingers"), (1.5, "rows")])
def test_bad_row_count_fails(layout, rows, match):
    with pytest.raises(ParameterError, match=match):
        mirror(layout, "m", "nmos", 1.0, 16.0, BIAS, "MB", rows=rows)


def test_twelve_rows_are_the_most_for_twenty_four_fingers(layout):
    device = mirror(layout, "m", "nmos", 1.0, 1.0, BIAS, "MB", rows=12)
    assert len(device.ties) == 2 * 12
