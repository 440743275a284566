# =============================================================================
# pair.py  common-centroid ABBA pair with a common source
# =============================================================================
from betony import tech
from betony.primitives.common import Canvas, Primitive, check_count, nm
from betony.primitives.mos import check_device, device_line, draw_row


def pair_order(fingers_a, fingers_b):
    """Gate order A..A B..B A..A with half of A at each end."""
    half = fingers_a // 2
    return ["ga"] * half + ["gb"] * fingers_b + ["ga"] * half


def pair_strips(order):
    """Source at every change of device, drains between equal fingers."""
    strips = [None] * (len(order) + 1)
    for i in range(1, len(order)):
        if order[i] != order[i - 1]:
            strips[i] = "s"
    # alternate outward from each common-source strip
    anchor = next(i for i, net in enumerate(strips) if net == "s")
    for i in range(len(strips)):
        if (i - anchor) % 2 == 0:
            strips[i] = "s"
        else:
            gate = order[i - 1] if i > 0 else order[0]
            strips[i] = "da" if gate == "ga" else "db"
    for i in range(1, len(order)):
        if order[i] != order[i - 1] and strips[i] != "s":
            raise AssertionError("device change on a drain strip")
    return strips


def check_pair(kind, w, l, fingers, dummies, kit):
    check_device(kind, w, l, kit)
    check_count("dummies at each end", dummies)
    if not isinstance(fingers, (list, tuple)) or len(fingers) != 2:
        raise ValueError(f"fingers must list the counts of A and B, got {fingers!r}")
    check_count("fingers of A", fingers[0], even=True)
    check_count("fingers of B", fingers[1], even=True)


def pair_subckt(name, kind, w, l, fingers, dummies=1, kit=tech.KIT):
    """SPICE subcircuit of a pair cell, written from its parameters alone."""
    check_pair(kind, w, l, fingers, dummies, kit)
    lines = [f".subckt {name} da db ga gb s b"]
    lines += [device_line(f"A{i + 1}", "da", "ga", "s", "b", kind, w, l) for i in range(fingers[0])]
    lines += [device_line(f"B{i + 1}", "db", "gb", "s", "b", kind, w, l) for i in range(fingers[1])]
    lines += [device_line(f"D{i + 1}", "b", "b", "b", "b", kind, w, l) for i in range(2 * dummies)]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def pair(layout, name, kind, w, l, fingers, dummies=1, kit=tech.KIT):
    """Draws devices A and B interdigitated ABBA on one diffusion.

    fingers gives the even unit-finger count of A and of B. Ports: da, db
    and s on Metal2, ga on the top Metal1 strap, gb on the bottom one. The
    dummy fingers at each end (one by default) are returned as Metal1 ties
    to the bulk rail.
    """
    check_pair(kind, w, l, fingers, dummies, kit)
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    order = pair_order(*fingers)
    ports, ties, _ = draw_row(canvas, kind, nm(w), nm(l), [(order, pair_strips(order))],
                              {"ga": "top", "gb": "bottom"}, dummies=dummies)
    return Primitive(cell, pair_subckt(name, kind, w, l, fingers, dummies, kit), ports, ties)
