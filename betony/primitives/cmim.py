# =============================================================================
# cmim.py  parallel array of MIM capacitors
# =============================================================================
import klayout.db as kdb

from betony import tech
from betony.primitives.common import (
    R, Canvas, ParameterError, Primitive, check_kit, check_length, contact_centres, format_um,
    grid_down, nm,
)
from betony.primitives.route import PITCH, VIA

DEVICE = "cap_cmim"
ISLAND = 1200               # Metal5 under a top plate's TopVia1


def check_units(name, value):
    if not isinstance(value, int) or isinstance(value, bool) or value < 1:
        raise ParameterError(f"{name} must be a whole number of units, at least 1, got {value!r}")


def check_array(w, l, rows, columns, kit):
    check_kit(kit)
    check_length("w", w, tech.rule("MIM.a"))
    check_length("l", l, tech.rule("MIM.a"))
    check_units("rows", rows)
    check_units("columns", columns)

    # area in nm2, so the limits are compared exactly
    area = nm(w) * nm(l)
    least = round(tech.rule("MIM.f") / tech.DBU ** 2)
    most = round(tech.rule("MIM.g") / tech.DBU ** 2)
    if area < least:
        raise ParameterError(f"unit area {w} x {l} um is below MIM.f, {tech.rule('MIM.f')} um2")
    if area > most:
        raise ParameterError(f"unit area {w} x {l} um is above MIM.g, {tech.rule('MIM.g')} um2")


def cmim_subckt(name, w, l, rows, columns, kit=tech.KIT):
    """SPICE subcircuit of an array cell, written from its parameters alone."""
    check_array(w, l, rows, columns, kit)
    lines = [f".subckt {name} t b"]
    lines += [f"XC{i + 1} t b {DEVICE} w={format_um(w)} l={format_um(l)}" for i in range(rows * columns)]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def cmim_array(layout, name, w, l, rows, columns, kit=tech.KIT):
    """Draws rows x columns MIM units of w by l um in parallel.

    w runs along x and l along y, as in the kit's cap_cmim. Every unit sits
    on one Metal5 sheet, the bottom plate (port b, the Metal5 band below the
    units). Vmim cuts fill each unit and one TopMetal1 sheet over the whole
    array joins the top plates (port t).
    """
    check_array(w, l, rows, columns, kit)
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    width, length = nm(w), nm(l)
    pitch_x, pitch_y = width + R["MIM.b"], length + R["MIM.b"]

    # units and their cuts
    cut = R["TV1.a"]
    for row in range(rows):
        for column in range(columns):
            left, bottom = column * pitch_x, row * pitch_y
            canvas.box(tech.MIM, left, bottom, left + width, bottom + length)
            xs = contact_centres(left, left + width, cut, R["TV1.b"], R["MIM.d"])
            ys = contact_centres(bottom, bottom + length, cut, R["TV1.b"], R["MIM.d"])
            if not xs or not ys:
                raise AssertionError(f"no Vmim fits a {w} x {l} um unit")
            for x in xs:
                for y in ys:
                    canvas.square(tech.VMIM, x, y, cut)

    units = kdb.Box(0, 0, columns * pitch_x - R["MIM.b"], rows * pitch_y - R["MIM.b"])

    # bottom plate
    plate = units.enlarged(R["MIM.c"], R["MIM.c"])
    bottom_plate = canvas.box(tech.METAL5, plate.left, plate.bottom, plate.right, plate.top)

    # top plate over every cut, at least TM1.a wide
    cuts = kdb.Region(cell.shapes(layout.layer(*tech.VMIM))).bbox()
    sheet = cuts.enlarged(R["TV1.d"], R["TV1.d"])
    if sheet.width() < R["TM1.a"]:
        left = grid_down(sheet.center().x - R["TM1.a"] // 2)
        sheet = kdb.Box(left, sheet.bottom, left + R["TM1.a"], sheet.top)
    if sheet.height() < R["TM1.a"]:
        bottom = grid_down(sheet.center().y - R["TM1.a"] // 2)
        sheet = kdb.Box(sheet.left, bottom, sheet.right, bottom + R["TM1.a"])
    top_plate = canvas.box(tech.TOPMETAL1, sheet.left, sheet.bottom, sheet.right, sheet.top)

    band = kdb.Box(bottom_plate.left, bottom_plate.bottom, bottom_plate.right, units.bottom)
    ports = {"t": (tech.TOPMETAL1, top_plate), "b": (tech.METAL5, band)}
    return Primitive(cell, cmim_subckt(name, w, l, rows, columns, kit), ports, [])


# ---- wiring of an array --------------------------------------------------------------

def plate_cuts(canvas, plate, y, count):
    """Via4 cuts spread along a bottom plate at height y, a pitch in from its ends; returns their x."""
    span = plate.width() - 2 * PITCH
    xs = [grid_down(plate.left + PITCH + index * span // (count - 1)) for index in range(count)]
    for x in xs:
        canvas.square(tech.VIA4, x, y, VIA)
    return xs


def top_island(canvas, x, y):
    """A Metal5 island with TopVia1 above and Via4 below, where a top plate's TopMetal1 lands."""
    half = ISLAND // 2
    canvas.box(tech.METAL5, x - half, y - half, x + half, y + half)
    canvas.square(tech.TOPVIA1, x, y, R["TV1.a"])
    canvas.square(tech.VIA4, x, y, VIA)
