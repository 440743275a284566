# =============================================================================
# test_cmim.py  geometry, netlist and parameter checks of the MIM array
# =============================================================================
import klayout.db as kdb
import pytest

from betony import tech
from betony.primitives.cmim import cmim_array, cmim_subckt
from betony.primitives.common import ParameterError, R


def region(cell, spec):
    layer = cell.layout().layer(*spec)
    return kdb.Region(cell.begin_shapes_rec(layer))


SIZES = [(10, 10, 2, 2), (6, 8, 1, 3), (1.14, 1.145, 3, 1), (4, 1.14, 1, 1)]


# ---- drawing ------------------------------------------------------------------

@pytest.mark.parametrize("w,l,rows,columns", SIZES)
def test_unit_count_and_size(layout, w, l, rows, columns):
    cell = cmim_array(layout, "c", w, l, rows, columns).cell
    units = list(region(cell, tech.MIM).merged().each())
    assert len(units) == rows * columns
    for unit in units:
        assert unit.is_box()
        assert (unit.bbox().width(), unit.bbox().height()) == (round(w * 1000), round(l * 1000))


@pytest.mark.parametrize("w,l,rows,columns", SIZES)
def test_bottom_plate_encloses_every_unit(layout, w, l, rows, columns):
    cell = cmim_array(layout, "c", w, l, rows, columns).cell
    plate = region(cell, tech.METAL5).merged()
    assert plate.count() == 1
    grown = region(cell, tech.MIM).sized(R["MIM.c"])
    assert (grown - plate).is_empty()


@pytest.mark.parametrize("w,l,rows,columns", SIZES)
def test_every_unit_is_covered_by_vmim(layout, w, l, rows, columns):
    cell = cmim_array(layout, "c", w, l, rows, columns).cell
    units, cuts = region(cell, tech.MIM), region(cell, tech.VMIM)
    for unit in units.each():
        assert not (cuts & kdb.Region(unit)).is_empty()
    for cut in cuts.each():
        assert cut.bbox().width() == cut.bbox().height() == R["TV1.a"]
    assert (cuts.sized(R["MIM.d"]) - units).is_empty()
    assert cuts.space_check(R["TV1.b"]).is_empty()


@pytest.mark.parametrize("w,l,rows,columns", SIZES)
def test_one_top_plate_net(layout, w, l, rows, columns):
    device = cmim_array(layout, "c", w, l, rows, columns)
    sheet = region(device.cell, tech.TOPMETAL1).merged()
    assert sheet.count() == 1
    assert (region(device.cell, tech.VMIM).sized(R["TV1.d"]) - sheet).is_empty()
    assert sheet.width_check(R["TM1.a"]).is_empty()


def test_units_keep_their_space(layout):
    cell = cmim_array(layout, "c", 6, 8, 2, 3).cell
    units = region(cell, tech.MIM)
    assert units.space_check(R["MIM.b"]).is_empty()
    assert not units.space_check(R["MIM.b"] + 5).is_empty()


def test_ports(layout):
    device = cmim_array(layout, "c", 10, 10, 2, 2)
    assert set(device.ports) == {"t", "b"}
    assert device.ties == []

    layer, box = device.ports["t"]
    assert layer == tech.TOPMETAL1
    assert (kdb.Region(box) - region(device.cell, tech.TOPMETAL1)).is_empty()

    layer, box = device.ports["b"]
    assert layer == tech.METAL5
    assert (kdb.Region(box) - region(device.cell, tech.METAL5)).is_empty()
    assert (kdb.Region(box) & region(device.cell, tech.MIM)).is_empty()


def test_pin_purposes():
    assert tech.PIN_LAYERS[tech.METAL5] == (67, 2)
    assert tech.PIN_LAYERS[tech.TOPMETAL1] == (126, 2)


# ---- netlist --------------------------------------------------------------------

def test_subckt_lines():
    lines = cmim_subckt("cap", 6, 8, 1, 3).splitlines()
    assert lines[0] == ".subckt cap t b"
    assert lines[1:4] == [f"XC{i} t b cap_cmim w=6u l=8u" for i in (1, 2, 3)]
    assert lines[4:] == [".ends"]


def test_subckt_of_drawing_is_written_from_parameters(layout):
    device = cmim_array(layout, "cap", 1.14, 2.505, 2, 2)
    assert device.subckt == cmim_subckt("cap", 1.14, 2.505, 2, 2)
    assert "w=1.14u l=2.505u" in device.subckt
    assert "m=" not in device.subckt


# ---- parameter limits -------------------------------------------------------------

def test_least_unit_is_drawn(layout):
    cmim_array(layout, "c", 1.14, 1.145, 1, 1)
    cmim_array(layout, "d", 1.145, 1.14, 1, 1)
    cmim_array(layout, "e", 75, 75, 1, 1)


BAD = [
    (1.135, 10, 1, 1, tech.KIT),      # w under MIM.a
    (10, 1.135, 1, 1, tech.KIT),      # l under MIM.a
    (1.14, 1.14, 1, 1, tech.KIT),     # area under MIM.f
    (75, 75.005, 1, 1, tech.KIT),     # area over MIM.g
    (75.005, 75, 1, 1, tech.KIT),
    (10.002, 10, 1, 1, tech.KIT),     # off grid
    (10, 10.0025, 1, 1, tech.KIT),
    (10, 10, 0, 1, tech.KIT),
    (10, 10, 1, 0, tech.KIT),
    (10, 10, 1.5, 1, tech.KIT),
    (10, 10, 1, True, tech.KIT),
    (10, 10, "2", 1, tech.KIT),
    ("10", 10, 1, 1, tech.KIT),
    (-10, 10, 1, 1, tech.KIT),
    (10, 10, 1, 1, "nokit"),
]


@pytest.mark.parametrize("w,l,rows,columns,kit", BAD)
def test_array_refuses(layout, w, l, rows, columns, kit):
    with pytest.raises(ParameterError):
        cmim_array(layout, "c", w, l, rows, columns, kit=kit)


@pytest.mark.parametrize("w,l,rows,columns,kit", BAD)
def test_subckt_refuses(w, l, rows, columns, kit):
    with pytest.raises(ParameterError):
        cmim_subckt("c", w, l, rows, columns, kit=kit)
