# =============================================================================
# mos.py  multi-finger thin-oxide transistor row
# =============================================================================
import klayout.db as kdb

from betony import tech
from betony.primitives.common import (
    R, Canvas, Primitive, check_count, check_kit, check_length,
    check_type, contact_centres, format_um, grid_down, grid_up, nm,
)

# ---- derived sizes (nm) -------------------------------------------------------

END_STRIP = R["Cnt.f"] + R["Cnt.a"] + R["Cnt.c"]
INNER_STRIP = 2 * R["Cnt.f"] + R["Cnt.a"]
CUT = R["Cnt.a"] // 2
VIA = R["V1.a"] // 2
CUT_TO_GATE = R["Cnt.f"] + CUT
STRIP_METAL = R["V1.a"] + 2 * R["V1.c"]
BAR_METAL = 240
BAR_PITCH = BAR_METAL + R["Mn.b"]
BAR_LEAST = grid_up(int(tech.RULES["Mn.d"] / tech.DBU ** 2 / BAR_METAL + 0.999))
GATE_BAR = R["Cnt.a"] + 2 * R["Cnt.d"]
GATE_REACH = 250                    # strap past the outer gate contacts, keeps M1.d
LEAST_W = tech.RULES["Cnt.a"] + 2 * tech.RULES["Cnt.c"]


def check_device(kind, w, l, kit):
    check_kit(kit)
    check_type(kind)
    check_length("w", w, LEAST_W)
    check_length("l", l, tech.rule(tech.LEAST_LENGTH[kind]))


def device_line(name, drain, gate, source, bulk, kind, w, l):
    return (f"X{name} {drain} {gate} {source} {bulk} {tech.DEVICES[kind]} "
            f"w={format_um(w)} l={format_um(l)} ng=1")


def draw_row(canvas, kind, w, l, islands, sides, dummies=0, joins=None):
    """Draws a row of fingers on one or more diffusion islands.

    islands lists (gates, strips) from left to right: gates holds the gate
    net of every finger of the island, strips the net of every source/drain
    strip (one more than gates). sides gives the top or bottom gate strap of
    each gate net. Strip nets are joined on Metal2 bars over the row, gate
    nets on a poly and Metal1 strap. joins maps a strip net to a gate net
    whose strap its Metal1 strips reach, as for a diode. dummies fingers
    stand on an island of their own at each end. Returns ports, ties and
    the outline.
    """
    joins = joins or {}
    gates, strips, gate_left, strip_centre, spans = [], [], [], [], []
    left = 0
    for island_gates, island_strips in islands:
        if len(island_strips) != len(island_gates) + 1 or not island_gates:
            raise AssertionError("an island needs one more strip than fingers")
        if spans:
            left = spans[-1][1] + R["Act.b"]
        lefts = [left + END_STRIP + i * (l + INNER_STRIP) for i in range(len(island_gates))]
        centres = [lefts[0] - CUT_TO_GATE] + [x + l + CUT_TO_GATE for x in lefts]
        spans.append((left, centres[-1] + CUT + R["Cnt.c"]))
        gates += island_gates
        strips += island_strips
        gate_left += lefts
        strip_centre += centres
    gate_centre = [x + l // 2 for x in gate_left]
    length = spans[-1][1]

    # diffusion and gates
    for island_left, island_right in spans:
        canvas.box(tech.ACTIV, island_left, 0, island_right, w)
    cuts = contact_centres(0, w, R["Cnt.a"], R["Cnt.b"], R["Cnt.c"])

    nets = []
    for net in strips:
        if net not in nets:
            nets.append(net)
    middle = grid_down(w // 2)
    rows = {net: middle + int((i - (len(nets) - 1) / 2) * BAR_PITCH)
            for i, net in enumerate(nets)}

    low = min(min(cuts) - CUT - R["M1.c1"], min(rows.values()) - VIA - R["V1.c1"])
    high = max(max(cuts) + CUT + R["M1.c1"], max(rows.values()) + VIA + R["V1.c1"])

    for x, net in zip(strip_centre, strips):
        canvas.box(tech.METAL1, x - STRIP_METAL // 2, low, x + STRIP_METAL // 2, high)
        for y in cuts:
            canvas.square(tech.CONT, x, y, R["Cnt.a"])
        canvas.square(tech.VIA1, x, rows[net], R["V1.a"])

    ports = {}
    for net in nets:
        xs = [x for x, n in zip(strip_centre, strips) if n == net]
        left, right = min(xs) - VIA - R["Mn.c1"], max(xs) + VIA + R["Mn.c1"]
        if right - left < BAR_LEAST:
            grow = grid_up((BAR_LEAST - (right - left) + 1) // 2)
            left, right = left - grow, right + grow
        y = rows[net]
        ports[net] = (tech.METAL2, canvas.box(tech.METAL2, left, y - BAR_METAL // 2,
                                              right, y + BAR_METAL // 2))

    # gate straps
    used = {sides[net] for net in set(gates)}
    top = max(w + R["Cnt.e"] - R["Cnt.d"], high + R["M1.b"])
    bottom = min(-(R["Cnt.e"] - R["Cnt.d"]), low - R["M1.b"])
    if "bottom" in used:
        top = max(top, w + R["Gat.c"] + R["Gat.b"])
    if "top" in used:
        bottom = min(bottom, -(R["Gat.c"] + R["Gat.b"]))

    for net in dict.fromkeys(gates):
        xs = [c for c, g in zip(gate_centre, gates) if g == net]
        reach = max(GATE_REACH, l // 2)
        left, right = grid_down(min(xs) - reach), grid_up(max(xs) + reach)
        if sides[net] == "top":
            y0, y1 = top, top + GATE_BAR
        else:
            y0, y1 = bottom - GATE_BAR, bottom
        canvas.box(tech.GATPOLY, left, y0, right, y1)

        # the Metal1 strap also covers diode strips past the outer gates
        joined = [x for x, strip in zip(strip_centre, strips) if joins.get(strip) == net]
        metal_left = min([left] + [x - STRIP_METAL // 2 for x in joined])
        metal_right = max([right] + [x + STRIP_METAL // 2 for x in joined])
        gate_metal = canvas.box(tech.METAL1, metal_left, y0, metal_right, y1)
        for x in xs:
            canvas.square(tech.CONT, x, (y0 + y1) // 2, R["Cnt.a"])
        ports[net] = (tech.METAL1, gate_metal)

    # diode strips run up or down into their gate strap
    for x, net in zip(strip_centre, strips):
        if net in joins:
            if sides[joins[net]] == "top":
                canvas.box(tech.METAL1, x - STRIP_METAL // 2, high, x + STRIP_METAL // 2, top)
            else:
                canvas.box(tech.METAL1, x - STRIP_METAL // 2, bottom, x + STRIP_METAL // 2, low)

    for x, net in zip(gate_left, gates):
        if sides[net] == "top":
            canvas.box(tech.GATPOLY, x, -R["Gat.c"], x + l, top)
        else:
            canvas.box(tech.GATPOLY, x, bottom, x + l, w + R["Gat.c"])

    # dummy fingers on islands of their own, Metal1 over all their terminals
    ties = []
    if dummies:
        island = 2 * END_STRIP + dummies * l + (dummies - 1) * INNER_STRIP
        for island_left in (-R["Act.b"] - island, length + R["Act.b"]):
            canvas.box(tech.ACTIV, island_left, 0, island_left + island, w)
            lefts = [island_left + END_STRIP + i * (l + INNER_STRIP) for i in range(dummies)]
            pad = grid_up(max(GATE_BAR // 2, l // 2))
            canvas.box(tech.GATPOLY, lefts[0] + l // 2 - pad, top, lefts[-1] + l // 2 + pad,
                       top + GATE_BAR)
            for x in lefts:
                canvas.box(tech.GATPOLY, x, -R["Gat.c"], x + l, top)
                canvas.square(tech.CONT, x + l // 2, top + GATE_BAR // 2, R["Cnt.a"])
            ends = [lefts[0] - CUT_TO_GATE] + [x + l + CUT_TO_GATE for x in lefts]
            for x in ends:
                for y in cuts:
                    canvas.square(tech.CONT, x, y, R["Cnt.a"])
            ties.append(canvas.box(tech.METAL1, ends[0] - STRIP_METAL // 2, low,
                                   ends[-1] + STRIP_METAL // 2, top + GATE_BAR))

    # implant and well for the p-channel row
    outline = canvas.cell.bbox()
    if kind == "pmos":
        activ = kdb.Region(canvas.cell.shapes(canvas.layer(tech.ACTIV))).bbox()
        implant = activ.enlarged(R["pSD.i"], R["pSD.i"])
        canvas.box(tech.PSD, implant.left, implant.bottom, implant.right, implant.top)
        well = activ.enlarged(R["NW.c"], R["NW.c"])
        canvas.box(tech.NWELL, well.left, well.bottom, well.right, well.top)
        outline = canvas.cell.bbox()
    return ports, ties, outline


def mos_subckt(name, kind, w, l, fingers, kit=tech.KIT):
    """SPICE subcircuit of a mos cell, written from its parameters alone."""
    check_device(kind, w, l, kit)
    check_count("fingers", fingers)
    lines = [f".subckt {name} d g s b"]
    lines += [device_line(f"M{i + 1}", "d", "g", "s", "b", kind, w, l) for i in range(fingers)]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def mos(layout, name, kind, w, l, fingers, kit=tech.KIT):
    """Draws a transistor of equal fingers with shared diffusion.

    Ports: d and s on Metal2, g on Metal1. The bulk is the well or substrate
    under it, tied by the surrounding ring.
    """
    check_device(kind, w, l, kit)
    check_count("fingers", fingers)
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    strips = ["s" if i % 2 == 0 else "d" for i in range(fingers + 1)]
    ports, ties, _ = draw_row(canvas, kind, nm(w), nm(l), [(["g"] * fingers, strips)],
                              {"g": "top"})
    return Primitive(cell, mos_subckt(name, kind, w, l, fingers, kit), ports, ties)
