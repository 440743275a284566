# =============================================================================
# rings.py  P-tap and N-well guard rings
# =============================================================================
import klayout.db as kdb

from betony import tech
from betony.primitives.common import (
    R, Canvas, ParameterError, Primitive, check_kit, check_length, contact_centres, grid_down, nm,
)

LEAST_WIDTH = tech.RULES["Cnt.a"] + 2 * tech.RULES["Cnt.c"]


def ring_sides(inner, width):
    outer = inner.enlarged(width, width)
    return outer, [
        kdb.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        kdb.Box(outer.left, inner.top, outer.right, outer.top),
        kdb.Box(outer.left, inner.bottom, inner.left, inner.top),
        kdb.Box(inner.right, inner.bottom, outer.right, inner.top),
    ]


def tie_strip(canvas, box, along_x=True):
    """Activ and Metal1 over box with one run of contacts along its middle."""
    canvas.box(tech.ACTIV, box.left, box.bottom, box.right, box.top)
    canvas.box(tech.METAL1, box.left, box.bottom, box.right, box.top)
    cut = R["Cnt.a"]
    if along_x:
        y = grid_down((box.bottom + box.top) // 2)
        for x in contact_centres(box.left, box.right, cut, R["Cnt.b"], R["Cnt.c"]):
            canvas.square(tech.CONT, x, y, cut)
    else:
        x = grid_down((box.left + box.right) // 2)
        for y in contact_centres(box.bottom, box.top, cut, R["Cnt.b"], R["Cnt.b"]):
            canvas.square(tech.CONT, x, y, cut)


def draw_ring(layout, name, inner, width, kit):
    check_kit(kit)
    check_length("ring width", width, LEAST_WIDTH)
    if not isinstance(inner, kdb.Box) or inner.empty() or inner.width() <= 0 or inner.height() <= 0:
        raise ParameterError(f"ring inner box must be a non-empty box in nm, got {inner!r}")
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    size = nm(width)
    outer, sides = ring_sides(inner, size)

    # contacts: full runs on the top and bottom sides, shorter runs between
    for index, side in enumerate(sides):
        tie_strip(canvas, side, along_x=index < 2)
    return cell, canvas, outer, sides


def ptap_ring(layout, name, inner, width, kit=tech.KIT):
    """Closed substrate tie around inner (a Box in nm), port vss on Metal1."""
    cell, canvas, outer, sides = draw_ring(layout, name, inner, width, kit)
    grow = R["pSD.c1"]
    for side in sides:
        canvas.box(tech.PSD, side.left - grow, side.bottom - grow, side.right + grow, side.top + grow)
    return Primitive(cell, "", {"vss": (tech.METAL1, sides[0])}, [])


def nwell_ring(layout, name, inner, width, kit=tech.KIT):
    """Closed N-well tie around inner (a Box in nm), port vdd on Metal1."""
    cell, canvas, outer, sides = draw_ring(layout, name, inner, width, kit)
    well = outer.enlarged(R["NW.e"], R["NW.e"])
    canvas.box(tech.NWELL, well.left, well.bottom, well.right, well.top)
    return Primitive(cell, "", {"vdd": (tech.METAL1, sides[0])}, [])


def ptap_bar(layout, name, box, kit=tech.KIT):
    """Straight substrate tie over box (in nm), port vss on Metal1.

    A bar that spans a P-tap ring's inside from side to side joins it on
    Activ and Metal1, and halves the distance from the devices to a tie.
    """
    check_kit(kit)
    check_length("bar height", box.height() / 1000, LEAST_WIDTH)
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    tie_strip(canvas, box)
    grow = R["pSD.c1"]
    canvas.box(tech.PSD, box.left - grow, box.bottom - grow, box.right + grow, box.top + grow)
    return Primitive(cell, "", {"vss": (tech.METAL1, box)}, [])
