# =============================================================================
# test_primitives.py  geometry and parameter checks of the primitives
# =============================================================================
import klayout.db as kdb
import pytest

from betony import tech
from betony.primitives import ParameterError, mos, mos_subckt, nwell_ring, pair, pair_subckt, ptap_bar, ptap_ring
from betony.primitives.pair import pair_order, pair_strips


def region(cell, spec):
    layer = cell.layout().layer(*spec)
    return kdb.Region(cell.begin_shapes_rec(layer)).merged()


def gates(cell):
    return region(cell, tech.GATPOLY) & region(cell, tech.ACTIV)


def centroid_x(polygons):
    area = sum(p.area() for p in polygons)
    return sum(p.area() * p.bbox().center().x for p in polygons) / area


def pair_gates(cell):
    """Gate areas of A, of B and of the dummies, told apart by their poly nets."""
    channel = region(cell, tech.ACTIV)
    groups = []
    for shape in region(cell, tech.GATPOLY).each():
        found = list((kdb.Region(shape) & channel).each())
        groups.append((shape.bbox(), found))
    main = max(region(cell, tech.ACTIV).each(), key=lambda island: island.area()).bbox()
    inside = [main.left < box.center().x < main.right for box, _ in groups]
    dummies = [p for (box, found), keep in zip(groups, inside) if not keep for p in found]
    devices = [group for group, keep in zip(groups, inside) if keep]
    top = max(devices, key=lambda group: group[0].top)
    bottom = min(devices, key=lambda group: group[0].bottom)
    return top[1], bottom[1], dummies


# ---- transistor -----------------------------------------------------------------

@pytest.mark.parametrize("kind,fingers", [("nmos", 1), ("nmos", 4), ("pmos", 3)])
def test_mos_finger_count(layout, kind, fingers):
    device = mos(layout, "m", kind, 1.0, 0.5, fingers)
    assert gates(device.cell).count() == fingers


def test_mos_gate_size(layout):
    device = mos(layout, "m", "nmos", 1.2, 0.35, 2)
    for gate in gates(device.cell).each():
        assert gate.bbox().width() == 350
        assert gate.bbox().height() == 1200


def test_mos_contacts_on_every_strip(layout):
    device = mos(layout, "m", "nmos", 1.0, 0.5, 3)
    cuts = region(device.cell, tech.CONT) & region(device.cell, tech.ACTIV)
    strips = {cut.bbox().center().x for cut in cuts.each()}
    assert len(strips) == 4


def test_pmos_has_implant_and_well(layout):
    device = mos(layout, "m", "pmos", 1.0, 0.5, 2)
    activ = region(device.cell, tech.ACTIV)
    assert (activ - region(device.cell, tech.PSD)).is_empty()
    assert (activ - region(device.cell, tech.NWELL)).is_empty()


def test_nmos_has_no_implant(layout):
    device = mos(layout, "m", "nmos", 1.0, 0.5, 2)
    assert region(device.cell, tech.PSD).is_empty()
    assert region(device.cell, tech.NWELL).is_empty()


def test_mos_subckt_repeats_instances():
    text = mos_subckt("m", "nmos", 1.0, 0.5, 3)
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert len(lines) == 3
    assert all("sg13_lv_nmos" in line and " m=" not in line for line in lines)


# ---- pair ----------------------------------------------------------------------------

@pytest.mark.parametrize("fingers", [(2, 2), (4, 4), (2, 6), (6, 2)])
def test_pair_counts_and_centroid(layout, fingers):
    device = pair(layout, "p", "nmos", 2.0, 1.0, list(fingers))
    a, b, dummies = pair_gates(device.cell)
    assert (len(a), len(b)) == fingers
    assert len(dummies) == 2
    assert abs(centroid_x(a) - centroid_x(b)) <= tech.GRID / tech.DBU


def test_pair_dummies_at_both_ends(layout):
    device = pair(layout, "p", "pmos", 1.5, 0.5, [4, 4])
    a, b, dummies = pair_gates(device.cell)
    real = [g.bbox().center().x for g in a + b]
    ends = sorted(g.bbox().center().x for g in dummies)
    assert ends[0] < min(real) and ends[1] > max(real)
    assert len(device.ties) == 2


def test_pair_two_dummies_each_end(layout):
    device = pair(layout, "p", "nmos", 1.0, 0.5, [2, 2], dummies=2)
    channel = region(device.cell, tech.ACTIV)
    assert len(list(channel.each())) == 3
    assert gates(device.cell).count() == 8
    assert len(pair_subckt("p", "nmos", 1.0, 0.5, [2, 2], dummies=2).split("XD")) == 5


def test_pair_common_source_between_devices():
    order = pair_order(4, 4)
    assert order == ["ga", "ga", "gb", "gb", "gb", "gb", "ga", "ga"]
    strips = pair_strips(order)
    assert strips == ["s", "da", "s", "db", "s", "db", "s", "da", "s"]
    assert pair_strips(pair_order(2, 2)) == ["da", "s", "db", "s", "da"]


def test_pair_subckt_lists_dummies():
    text = pair_subckt("p", "nmos", 2.0, 1.0, [2, 4])
    lines = [line.split()[0] for line in text.splitlines() if line.startswith("X")]
    assert lines == ["XA1", "XA2", "XB1", "XB2", "XB3", "XB4", "XD1", "XD2"]


# ---- rings ------------------------------------------------------------------------------

@pytest.mark.parametrize("draw", [ptap_ring, nwell_ring])
def test_ring_is_closed(layout, draw):
    ring = draw(layout, "r", kdb.Box(0, 0, 5000, 3000), 0.5)
    activ = list(region(ring.cell, tech.ACTIV).each())
    assert len(activ) == 1
    assert activ[0].holes() == 1


def test_ring_implants(layout):
    tap = ptap_ring(layout, "t", kdb.Box(0, 0, 4000, 4000), 0.4)
    tie = nwell_ring(layout, "n", kdb.Box(0, 0, 4000, 4000), 0.4)
    assert not region(tap.cell, tech.PSD).is_empty()
    assert region(tap.cell, tech.NWELL).is_empty()
    assert region(tie.cell, tech.PSD).is_empty()
    assert (region(tie.cell, tech.ACTIV) - region(tie.cell, tech.NWELL)).is_empty()


def test_tie_bar_joins_its_ring(layout):
    """A bar across the ring's inside merges with it into one Activ with two holes."""
    inner = kdb.Box(0, 0, 5000, 6000)
    ring = ptap_ring(layout, "t", inner, 0.5)
    bar = ptap_bar(layout, "b", kdb.Box(0, 2500, 5000, 3000))
    top = layout.create_cell("top")
    for cell in (ring.cell, bar.cell):
        top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans()))
    activ = list(region(top, tech.ACTIV).each())
    assert len(activ) == 1 and activ[0].holes() == 2
    assert not region(bar.cell, tech.CONT).is_empty()
    assert (region(bar.cell, tech.ACTIV) - region(bar.cell, tech.PSD)).is_empty()


def test_tie_bar_too_narrow_or_off_kit_fails(layout):
    with pytest.raises(ParameterError, match="below the least"):
        ptap_bar(layout, "b", kdb.Box(0, 0, 5000, 295))
    with pytest.raises(ParameterError, match="unknown kit"):
        ptap_bar(layout, "b", kdb.Box(0, 0, 5000, 500), kit="nokit")


# ---- parameters at and past their limits ------------------------------------------------------

def test_least_width_and_length_draw(layout):
    mos(layout, "m", "nmos", 0.30, 0.13, 1)


@pytest.mark.parametrize("w,l,match", [
    (0.295, 0.5, "below the least"),
    (1.0, 0.125, "below the least"),
    (-1.0, 0.5, "positive"),
    (1.0025, 0.5, "off the"),
    (1.0, 0.5025, "off the"),
    ("1u", 0.5, "number"),
])
def test_bad_sizes_fail(layout, w, l, match):
    with pytest.raises(ParameterError, match=match):
        mos(layout, "m", "nmos", w, l, 1)


def test_unknown_type_fails(layout):
    with pytest.raises(ParameterError, match="unknown device type"):
        mos(layout, "m", "nfet", 1.0, 0.5, 1)


def test_wrong_kit_fails(layout):
    with pytest.raises(ParameterError, match="unknown kit 'nokit'"):
        mos(layout, "m", "nmos", 1.0, 0.5, 1, kit="nokit")
    with pytest.raises(ParameterError, match="unknown kit"):
        ptap_ring(layout, "r", kdb.Box(0, 0, 1000, 1000), 0.5, kit="nokit")


@pytest.mark.parametrize("fingers", [0, -2, 1.5, True])
def test_bad_finger_counts_fail(layout, fingers):
    with pytest.raises(ParameterError, match="whole number"):
        mos(layout, "m", "nmos", 1.0, 0.5, fingers)


@pytest.mark.parametrize("fingers,match", [([3, 2], "even"), ([2, 1], "even"), ([2], "counts"), (2, "counts")])
def test_bad_pair_fingers_fail(layout, fingers, match):
    with pytest.raises(ValueError, match=match):
        pair(layout, "p", "nmos", 1.0, 0.5, fingers)


def test_bad_dummy_count_fails(layout):
    with pytest.raises(ParameterError, match="dummies"):
        pair(layout, "p", "nmos", 1.0, 0.5, [2, 2], dummies=0)


def test_ring_too_narrow_fails(layout):
    with pytest.raises(ParameterError, match="below the least"):
        ptap_ring(layout, "r", kdb.Box(0, 0, 1000, 1000), 0.295)
    with pytest.raises(ParameterError, match="inner box"):
        nwell_ring(layout, "r", kdb.Box(), 0.5)
