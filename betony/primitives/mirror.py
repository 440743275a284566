# =============================================================================
# mirror.py  ratioed current mirror of unit fingers
# =============================================================================
import klayout.db as kdb

from betony import tech
from betony.primitives.common import Canvas, ParameterError, Primitive, check_count, grid_down, nm
from betony.primitives.mos import check_device, device_line, draw_row


ROW_GAP = 600


def check_mirror(kind, w, l, devices, diode, dummies, kit, rows=1):
    check_device(kind, w, l, kit)
    check_count("dummies at each end", dummies)
    check_count("rows", rows)
    if not isinstance(devices, (list, tuple)) or not devices:
        raise ParameterError(f"devices must list (name, fingers) pairs, got {devices!r}")
    names = []
    for entry in devices:
        if not isinstance(entry, (list, tuple)) or len(entry) != 2:
            raise ParameterError(f"each device is a (name, fingers) pair, got {entry!r}")
        name, fingers = entry
        if not isinstance(name, str) or not name.isidentifier():
            raise ParameterError(f"device name must be a plain identifier, got {name!r}")
        if name in names:
            raise ParameterError(f"device {name} is listed twice")
        check_count(f"fingers of {name}", fingers)
        names.append(name)
    if len(names) < 2:
        raise ParameterError("a mirror needs at least two devices")
    if diode and diode not in names:
        raise ParameterError(f"diode device '{diode}' is not one of {names}")
    if rows > sum(fingers for _, fingers in devices) // 2:
        raise ParameterError(f"{rows} rows leave fewer than two fingers in a row")


def spread(counts):
    """Device names in an order that spreads each device evenly.

    Each device with n units places them at (k + 0.5) / n along the run, and
    the run is the merge of those positions, ties kept in listed order.
    """
    slots = []
    for index, (name, count) in enumerate(counts):
        slots += [((k + 0.5) / count, index, name) for k in range(count)]
    return [name for _, _, name in sorted(slots)]


def around_middle(names):
    """Names placed outward from the middle, the first one in the middle."""
    result = []
    for index, name in enumerate(names):
        if index % 2:
            result.insert(0, name)
        else:
            result.append(name)
    return result


def mirror_parts(devices, diode=""):
    """The left half of the finger order and the middle between the halves.

    Fingers are placed in drain-sharing pairs, half of each device's pairs
    left of the middle and mirrored to the right. A device with an odd
    number of pairs puts one single finger on each side next to the middle,
    and the single fingers of odd counts sit in the middle itself, the
    diode's exactly there when it is the only one.
    """
    pairs = [(name, fingers // 2) for name, fingers in devices]
    half = spread([(name, count // 2) for name, count in pairs if count // 2])
    left = [unit for name in half for unit in (name, name)]
    left += [name for name, count in pairs if count % 2]
    lone = [name for name, fingers in devices if fingers % 2]
    lone.sort(key=lambda name: name != diode)
    return left, around_middle(lone)


def mirror_order(devices, diode=""):
    """Finger order, symmetric about the middle where the counts allow."""
    left, middle = mirror_parts(devices, diode)
    return left + middle + left[::-1]


def mirror_islands(order, lead="d"):
    """Splits a finger order into diffusion islands with legal strips.

    A source strip may sit between any two fingers, a drain strip only
    between two fingers of one device, so a new island starts wherever a
    drain would be shared by two devices. lead sets the first strip of the
    row when its first finger stands alone, "d" for its drain or "s".
    """
    islands = []
    gates, strips = [], []
    for index, name in enumerate(order):
        following = order[index + 1] if index + 1 < len(order) else None
        if gates and strips[-1] != "s" and strips[-1] != f"d{name}":
            islands.append((gates, strips))
            gates, strips = [], []
        if not gates:
            alone = following != name and not (lead == "s" and not islands)
            strips = [f"d{name}", "s"] if alone else ["s", f"d{name}"]
        elif strips[-1] == "s":
            strips.append(f"d{name}")
        else:
            strips.append("s")
        gates.append(name)
    islands.append((gates, strips))
    return islands


def joined(islands):
    """Merges neighbouring islands whose facing strips are the same net."""
    result = []
    for gates, strips in islands:
        if result and result[-1][1][-1] == strips[0]:
            result[-1] = (result[-1][0] + gates, result[-1][1] + strips[1:])
        else:
            result.append((gates, strips))
    return result


def mirror_row(devices, diode=""):
    """Islands of the whole row, the right half drawn as the mirror of the left.

    Mirroring the left half's islands, rather than splitting the whole order
    at once, keeps every island break in mirrored places, so the devices of
    even count keep an exact common centroid.
    """
    left, middle = mirror_parts(devices, diode)
    halves = mirror_islands(left) if left else []
    right = [(gates[::-1], strips[::-1]) for gates, strips in reversed(halves)]
    if not middle:
        return joined(halves + right)
    rows = [joined(halves + mirror_islands(middle, lead) + right) for lead in ("d", "s")]
    return min(rows, key=len)


def fold(order, rows):
    """Cuts a finger order into rows, the cuts placed symmetrically."""
    count = len(order)
    cuts = [0] * (rows + 1)
    cuts[rows] = count
    for index in range(1, rows // 2 + 1):
        cuts[index] = index * count // rows
        cuts[rows - index] = count - cuts[index]
    return [order[cuts[index]:cuts[index + 1]] for index in range(rows)]


def folded_rows(devices, diode="", rows=1):
    """Islands of each row of a mirror folded into rows, bottom row first.

    The symmetric finger order is cut into rows of nearly equal length, and
    row k and row rows-1-k hold mirrored halves of it. Stacked with every
    row centred on one axis, each device of even count then keeps its
    centroid in the middle of the block in both directions.
    """
    if rows == 1:
        return [mirror_row(devices, diode)]
    segments = fold(mirror_order(devices, diode), rows)
    result = [None] * rows
    for index, segment in enumerate(segments):
        partner = rows - 1 - index
        mirrored = renamed(result[partner], segment) if partner < index else None
        if mirrored is not None:
            result[index] = mirrored
        else:
            result[index] = min((joined(mirror_islands(segment, lead)) for lead in ("d", "s")), key=len)
    return result


def renamed(islands, segment):
    """The islands of a row mirrored, their gates renamed to segment in order.

    An even fold cuts the finger order through its middle, where the single
    fingers of odd counts stand, so the two middle rows differ in those
    fingers alone. Drawing one as the renamed mirror of the other keeps
    every other finger in mirrored places. None when a renamed gate would
    share a drain strip with another device.
    """
    mirrored = [(gates[::-1], strips[::-1]) for gates, strips in reversed(islands)]
    if sum(len(gates) for gates, _ in mirrored) != len(segment):
        return None
    names = iter(segment)
    result = []
    for gates, strips in mirrored:
        gates = [next(names) for _ in gates]
        new_strips = []
        for position, strip in enumerate(strips):
            if strip == "s":
                new_strips.append(strip)
                continue
            beside = {gates[index] for index in (position - 1, position) if 0 <= index < len(gates)}
            if len(beside) != 1:
                return None
            new_strips.append(f"d{beside.pop()}")
        result.append((gates, new_strips))
    return result


def mirror_ports(devices, diode=""):
    return ["g", "s"] + [f"d{name}" for name, _ in devices if name != diode]


def mirror_subckt(name, kind, w, l, devices, diode="", dummies=1, kit=tech.KIT, rows=1):
    """SPICE subcircuit of a mirror cell, written from its parameters alone."""
    check_mirror(kind, w, l, devices, diode, dummies, kit, rows)
    lines = [f".subckt {name} {' '.join(mirror_ports(devices, diode))} b"]
    for device, fingers in devices:
        drain = "g" if device == diode else f"d{device}"
        lines += [device_line(f"{device}_{i + 1}", drain, "g", "s", "b", kind, w, l)
                  for i in range(fingers)]
    lines += [device_line(f"dummy{i + 1}", "b", "b", "b", "b", kind, w, l)
              for i in range(2 * dummies * rows)]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def mirror(layout, name, kind, w, l, devices, diode="", dummies=1, kit=tech.KIT, rows=1):
    """Draws devices that share gate and source from unit fingers.

    devices lists (name, fingers) in order, and diode names the device whose
    drain is the gate ("" for none). Ports: g on the Metal1 gate strap, s
    and one drain d<name> for every other device on Metal2. The dummy
    fingers at each end are returned as Metal1 ties to the bulk rail.
    """
    check_mirror(kind, w, l, devices, diode, dummies, kit, rows)
    subckt = mirror_subckt(name, kind, w, l, devices, diode, dummies, kit, rows)
    joins = {f"d{diode}": "g"} if diode else {}
    if rows == 1:
        cell = layout.create_cell(name)
        canvas = Canvas(layout, cell)
        islands = [(["g"] * len(gates), strips) for gates, strips in mirror_row(devices, diode)]
        ports, ties, _ = draw_row(canvas, kind, nm(w), nm(l), islands, {"g": "top"},
                                  dummies=dummies, joins=joins)
        if diode:
            ports.pop(f"d{diode}")
        return Primitive(cell, subckt, ports, ties)

    # rows stacked upward, each centred on the cell's axis
    cell = layout.create_cell(name)
    ports, ties, pins = {}, [], []
    bottom = 0
    for index, row in enumerate(folded_rows(devices, diode, rows)):
        row_cell = layout.create_cell(f"{name}_row{index + 1}")
        islands = [(["g"] * len(gates), strips) for gates, strips in row]
        row_joins = {net: gate for net, gate in joins.items() if any(net in strips for _, strips in row)}
        row_ports, row_ties, outline = draw_row(Canvas(layout, row_cell), kind, nm(w), nm(l), islands,
                                                {"g": "top"}, dummies=dummies, joins=row_joins)
        shift = kdb.Vector(grid_down(-outline.center().x), bottom - outline.bottom)
        cell.insert(kdb.CellInstArray(row_cell.cell_index(), kdb.Trans(shift)))
        for net, (layer, box) in row_ports.items():
            if net == f"d{diode}":
                continue
            pins.append((net, layer, box.moved(shift)))
            ports.setdefault(net, (layer, box.moved(shift)))
        ties += [tie.moved(shift) for tie in row_ties]
        bottom += outline.height() + ROW_GAP
    return Primitive(cell, subckt, ports, ties, pins)
