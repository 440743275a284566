# =============================================================================
# layout.py  DDCC layout from its sizing file
# =============================================================================
import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from betony import tech
from betony.ddcc.schematic import PORTS, groups, read_sizing, render
from betony.primitives.cmim import ISLAND, cmim_array, plate_cuts, top_island
from betony.primitives.common import R, Canvas, ParameterError, grid_down, grid_up, nm
from betony.primitives.mirror import mirror
from betony.primitives.mos import mos
from betony.primitives.pair import pair
from betony.primitives.rings import nwell_ring, ptap_bar, ptap_ring
from betony.primitives.route import PITCH, VIA, WIRE, Router

# ---- floorplan (nm) ------------------------------------------------------------

RING = 500                  # ring width
CLEARANCE = 500             # devices to the inside of their ring
PART_GAP = 2000             # between parts of a row
ROW_GAP = 2000              # between the NMOS rows
WELL_GAP = 2500             # between the two rings
# The floorplan packs parts into rows no longer than a row length, and folds
# a longer mirror. build tries each row length and keeps the least outline
# whose longer side is at most RATIO times the shorter and whose wiring fits.
ROW_LENGTHS = range(60000, 180001, 10000)
RATIO = 2
DUMMIES = 1

# ---- cap wiring (nm) -------------------------------------------------------------

BOTTOM_VIAS = 6             # Via4 cuts from the X track to the cap's bottom plate
ISLAND_GAP = 1000           # Metal5 island to the bottom plate
PLATE_MARGIN = 500          # bottom plate past the last track under it
UNDER_PLATE = ("x", "z")

DEVICE = re.compile(r"^X(\w+?)_(\d+)\s+(.*?)\s+(sg13_lv_nmos|sg13_lv_pmos|cap_cmim)\b", re.M)


@dataclass
class Part:
    name: str
    kind: str
    spec: tuple = ()
    nets: dict = field(default_factory=dict)    # primitive port -> DDCC net
    bulk: str = ""
    primitive: object = None
    trans: kdb.Trans = field(default_factory=kdb.Trans)

    def box(self):
        return self.primitive.cell.bbox().transformed(self.trans)

    def pins(self):
        """(net, layer, box) of every port shape and dummy tie, placed."""
        result = [(self.nets[port], layer, box.transformed(self.trans))
                  for port, layer, box in self.primitive.pins]
        result += [(self.bulk, tech.METAL1, tie.transformed(self.trans)) for tie in self.primitive.ties]
        return result


# ---- devices and their nets ------------------------------------------------------

def device_nets(sizing_path):
    """Nets of every device, read from the schematic the sizing file renders."""
    text = render(sizing_path)
    nets = {}
    for name, _, terminals, _ in DEVICE.findall(text):
        terminals = tuple(terminals.split())
        if nets.setdefault(name, terminals) != terminals:
            raise ParameterError(f"{name}: fingers on different nets")
    return nets


def one_net(values, what):
    values = set(values)
    if len(values) != 1:
        raise ParameterError(f"{what} are on different nets {sorted(values)}")
    return values.pop()


def fold_rows(fingers, length, longest):
    """The fewest rows, one or an odd number, whose fingers and dummies fit
    longest; an even fold would keep devices off the mirror's axis."""
    pitch = length + 2 * R["Cnt.f"] + R["Cnt.a"]
    rows = 1
    while (math.ceil(fingers / rows) + 2 * DUMMIES) * pitch > longest and 2 * (rows + 2) <= fingers:
        rows = 3 if rows == 1 else rows + 2
    return rows


def cap_rows(units, w, longest):
    """The fewest rows of MIM units, dividing their count, that fit longest."""
    pitch = nm(w) + R["MIM.b"]
    return next((rows for rows in range(1, units + 1)
                 if units % rows == 0 and units // rows * pitch - R["MIM.b"] <= longest), units)


def group_parts(group, nets, longest):
    """Parts that draw one sizing group: pairs, a mirror or single devices."""
    kind, w, l = group["kind"], group["w"], group["l"]
    devices = [(device["name"], device["fingers"]) for device in group["devices"]]
    name = group["name"]
    if kind == "cmim":
        if len(devices) != 1:
            raise ParameterError(f"group {name}: one capacitor per group")
        device, units = devices[0]
        top, bottom = nets[device]
        rows = cap_rows(units, w, longest)
        return [Part(device, kind, ("cmim", w, l, units, rows), {"t": top, "b": bottom})]

    bulk = one_net((nets[device][3] for device, _ in devices), f"bulks of group {name}")
    if len(devices) == 1:
        device, fingers = devices[0]
        drain, gate, source, _ = nets[device]
        return [Part(device, kind, ("mos", w, l, fingers), {"d": drain, "g": gate, "s": source}, bulk)]

    gates = {nets[device][1] for device, _ in devices}
    if len(gates) == 1:
        gate = gates.pop()
        source = one_net((nets[device][2] for device, _ in devices), f"sources of group {name}")
        diodes = [device for device, _ in devices if nets[device][0] == gate]
        if len(diodes) > 1:
            raise ParameterError(f"group {name}: more than one diode {diodes}")
        diode = diodes[0] if diodes else ""
        rows = fold_rows(sum(fingers for _, fingers in devices), nm(l), longest)
        ports = {"g": gate, "s": source}
        ports.update({f"d{device}": nets[device][0] for device, _ in devices if device != diode})
        return [Part(name, kind, ("mirror", w, l, devices, diode, rows), ports, bulk)]

    # pairs on a common source, the first listed device of each as A
    sources = {}
    for device, fingers in devices:
        sources.setdefault(nets[device][2], []).append((device, fingers))
    parts = []
    for source, members in sources.items():
        if len(members) != 2:
            raise ParameterError(f"group {name}: {len(members)} devices on source {source}, a pair needs two")
        (first, count_a), (second, count_b) = members
        ports = {"da": nets[first][0], "ga": nets[first][1],
                 "db": nets[second][0], "gb": nets[second][1], "s": source}
        parts.append(Part(f"{first}_{second}", kind, ("pair", w, l, [count_a, count_b]), ports, bulk))
    return parts


def draw_part(layout, part):
    spec = part.spec
    name = f"ddcc_{part.name}"
    if spec[0] == "cmim":
        _, w, l, units, rows = spec
        return cmim_array(layout, name, w, l, rows, units // rows)
    if spec[0] == "mos":
        _, w, l, fingers = spec
        return mos(layout, name, part.kind, w, l, fingers)
    if spec[0] == "pair":
        _, w, l, fingers = spec
        return pair(layout, name, part.kind, w, l, fingers, dummies=DUMMIES)
    _, w, l, devices, diode, rows = spec
    return mirror(layout, name, part.kind, w, l, devices, diode, dummies=DUMMIES, rows=rows)


def um(text):
    return float(text.rstrip("u"))


def sized_groups(sizing_path):
    """The sizing file's groups with w and l in um, and the nets of every device."""
    sizing = read_sizing(sizing_path)
    nets = device_nets(sizing_path)
    result = []
    for group in groups(sizing):
        if group["series"] != 1:
            raise ParameterError(f"group {group['name']}: the DDCC draws no series gates")
        result.append(dict(group, w=um(group["w"]), l=um(group["l"])))
    return result, nets


def parts_of(sized, longest):
    """The parts of (groups, nets) from sized_groups, folded and arrayed for longest."""
    sizes, nets = sized
    return [part for group in sizes for part in group_parts(group, nets, longest)]


# ---- placement ---------------------------------------------------------------------

def place_row(parts, bottom):
    """Places parts left to right with their bottoms at bottom, centred on x = 0."""
    widths = [part.primitive.cell.bbox().width() for part in parts]
    left = grid_down(-(sum(widths) + PART_GAP * (len(parts) - 1)) // 2)
    for part, width in zip(parts, widths):
        box = part.primitive.cell.bbox()
        part.trans = kdb.Trans(kdb.Vector(left - box.left, bottom - box.bottom))
        left += width + PART_GAP


def pack_rows(parts, longest):
    """Rows of parts no longer than longest, the longest part first, each
    part in the first row that has room for it; a row keeps the parts' order."""
    rows = []
    for part in sorted(parts, key=lambda part: -part.primitive.cell.bbox().width()):
        width = part.primitive.cell.bbox().width()
        for row in rows:
            used = sum(other.primitive.cell.bbox().width() + PART_GAP for other in row)
            if used + width <= longest:
                row.append(part)
                break
        else:
            rows.append([part])
    return [sorted(row, key=parts.index) for row in rows]


def place_rows(rows, bottom):
    """Places rows bottom up from bottom and returns the top of the last one."""
    for row in rows:
        place_row(row, bottom)
        bottom = outline(row).top + ROW_GAP
    return bottom - ROW_GAP


def outline(parts):
    box = kdb.Box()
    for part in parts:
        box += part.box()
    return box


# ---- wiring ----------------------------------------------------------------------

def track_order(nets):
    """X and Z lowest, under the cap's bottom plate, then the cap's top plate."""
    first = list(UNDER_PLATE) + ["cg"]
    return [net for net in first if net in nets] + sorted(net for net in nets if net not in first)


# ---- block -------------------------------------------------------------------------

def build(sizing_path, longest=None):
    """Returns the layout with top cell ddcc and the list of its parts.

    With no row length given, each of ROW_LENGTHS is tried, and the least
    outline within RATIO whose wiring fits is kept. The sizing file is read
    once before, so that its errors are not taken for a row length that fails.
    """
    sized = sized_groups(sizing_path)
    if longest is not None:
        return build_at(sized, longest)
    best, failures = None, []
    for length in ROW_LENGTHS:
        try:
            layout, parts = build_at(sized, length)
        except ParameterError as error:
            failures.append(f"{length / 1000:g} um: {error}")
            continue
        box = layout.top_cell().bbox()
        if max(box.width(), box.height()) > RATIO * min(box.width(), box.height()):
            failures.append(f"{length / 1000:g} um: outline {box.width() / 1000:g} by {box.height() / 1000:g} um")
            continue
        if best is None or box.area() < best[0]:
            best = (box.area(), layout, parts)
    if best is None:
        raise ParameterError(f"no row length gives a wired outline within {RATIO}:1 ({'; '.join(failures)})")
    return best[1], best[2]


def build_at(sized, longest):
    """The block of sized_groups' result with its parts packed into rows no longer than longest (nm)."""
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell("ddcc")
    canvas = Canvas(layout, top)

    parts = parts_of(sized, longest)
    for part in parts:
        part.primitive = draw_part(layout, part)

    # rows: folded mirrors at the bottom, then the other NMOS, then PMOS
    nmos = [part for part in parts if part.kind == "nmos"]
    folded = [part for part in nmos if part.spec[0] == "mirror" and part.spec[-1] > 1]
    upper = [part for part in nmos if part not in folded]
    pmos = [part for part in parts if part.kind == "pmos"]
    caps = [part for part in parts if part.kind == "cmim"]

    bottom = place_rows([[part] for part in folded], 0) + ROW_GAP if folded else 0
    place_rows(pack_rows(upper, longest), bottom)
    nmos_box = outline(nmos).enlarged(CLEARANCE, CLEARANCE)
    ptap = ptap_ring(layout, "ddcc_ptap", nmos_box, RING / 1000)
    ptap_outer = nmos_box.enlarged(RING, RING)

    # a tie bar across the ring between the folded mirrors and the other
    # NMOS rows, which keeps every N+ diffusion within LU.b of a tie
    bars = []
    if folded and upper:
        y = bottom - ROW_GAP + CLEARANCE
        bar = kdb.Box(nmos_box.left, y, nmos_box.right, y + RING)
        bars.append(ptap_bar(layout, "ddcc_ptap_bar", bar))

    pmos_bottom = ptap_outer.top + WELL_GAP + RING + CLEARANCE
    place_rows(pack_rows(pmos, longest), pmos_bottom)
    pmos_box = outline(pmos).enlarged(CLEARANCE, CLEARANCE)
    nwell = nwell_ring(layout, "ddcc_nwell", pmos_box, RING / 1000)
    nwell_outer = pmos_box.enlarged(RING, RING)

    for part in parts:
        if part.kind != "cmim":
            top.insert(kdb.CellInstArray(part.primitive.cell.cell_index(), part.trans))
    for ring in [ptap, nwell] + bars:
        top.insert(kdb.CellInstArray(ring.cell.cell_index(), kdb.Trans()))

    # tracks over the gap between the rings
    pins = [pin for part in parts if part.kind != "cmim" for pin in part.pins()]
    pins.append(("vss", tech.METAL1, ptap.ports["vss"][1].moved(0, nmos_box.height() + RING)))
    pins.append(("vdd", tech.METAL1, nwell.ports["vdd"][1]))
    nets = {net for net, _, _ in pins} | {net for part in caps for net in part.nets.values()}
    order = track_order(nets)
    first = ptap_outer.top - PITCH
    tracks = {}
    y = first
    for net in order:
        tracks[net] = y
        y += PITCH
        if net == UNDER_PLATE[-1] and caps:
            y += PLATE_MARGIN + ISLAND_GAP + ISLAND // 2

    # port pads at the left edge
    left = min(ptap_outer.left, nwell_outer.left) - 2 * PITCH
    obstacles = list(kdb.Region(top.begin_shapes_rec(layout.layer(*tech.METAL2))).each())
    obstacles = [polygon.bbox() for polygon in obstacles]
    riser = max(ptap_outer.right, nwell_outer.right) + 2 * PITCH
    router = Router(canvas, tracks, ptap_outer.bottom + PITCH, riser, obstacles)
    pads = {}
    for net in PORTS.split():
        y = tracks[net]
        pad = canvas.box(tech.METAL3, left, y - WIRE // 2, left + 2 * PITCH, y + WIRE // 2)
        canvas.square(tech.VIA3, left + PITCH, y, VIA)
        router.reserve(net, pad)
        router.reach[(net, "upper")].append(left + PITCH)
        pads[net] = pad

    # cap over the NMOS rows, its bottom plate over the X track
    for part in caps:
        cap_box = part.primitive.cell.bbox()
        plate_top = max(tracks[net] for net in UNDER_PLATE if net in tracks) + WIRE // 2 + PLATE_MARGIN
        part.trans = kdb.Trans(kdb.Vector(grid_down(-cap_box.center().x), plate_top - cap_box.top))
        top.insert(kdb.CellInstArray(part.primitive.cell.cell_index(), part.trans))
        connect_cap(canvas, router, part)

    router.route(pins)
    router.trunks()

    for net in PORTS.split():
        canvas.label(tech.METAL3, net, pads[net])
    return layout, parts


def connect_cap(canvas, router, part):
    """Via4 cuts from the bottom plate's track, TopVia1 to a Metal5 island on the top plate's."""
    bottom_net, top_net = part.nets["b"], part.nets["t"]
    plate = part.box()
    xs = plate_cuts(canvas, plate, router.tracks[(bottom_net, "upper")], BOTTOM_VIAS)
    router.reach[(bottom_net, "upper")].extend(xs)

    layer, sheet = part.primitive.ports["t"]
    sheet = sheet.transformed(part.trans)
    x, y = grid_down(sheet.center().x), router.tracks[(top_net, "upper")]
    top_island(canvas, x, y)
    reach = grid_up(R["TM1.a"] // 2)
    canvas.box(tech.TOPMETAL1, x - reach, sheet.top - reach, x + reach, y + ISLAND // 2 + R["TV1.d"])
    router.reach[(top_net, "upper")].append(x)


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the DDCC layout")
    parser.add_argument("sizing")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        layout, _ = build(args.sizing)
    except ParameterError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
