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
from betony.primitives.cmim import cmim_array
from betony.primitives.common import R, Canvas, ParameterError, grid_down, grid_up, nm
from betony.primitives.mirror import mirror
from betony.primitives.mos import mos
from betony.primitives.pair import pair
from betony.primitives.rings import nwell_ring, ptap_ring

# ---- floorplan (nm) ------------------------------------------------------------

RING = 500                  # ring width
CLEARANCE = 500             # devices to the inside of their ring
PART_GAP = 2000             # between parts of a row
ROW_GAP = 2000              # between the NMOS rows
WELL_GAP = 2500             # between the two rings
LONGEST_ROW = 140000        # a longer mirror is folded into rows
DUMMIES = 1

# ---- wiring (nm) -----------------------------------------------------------------

WIRE = 300                  # Metal3 stubs and Metal4 tracks
PITCH = 600                 # Metal4 track pitch
PAD = (750, 200)            # Metal2 landing on a Metal1 pin
STEP = 100                  # candidate spacing along a pin
VIA = R["V1.a"]
CAP = R["Vn.c1"] + VIA // 2 # via centre to the end of its wire
BOTTOM_VIAS = 6             # Via4 cuts from the X track to the cap's bottom plate
ISLAND = 1200               # Metal5 under the top-plate TopVia1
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


def group_parts(group, nets):
    """Parts that draw one sizing group: pairs, a mirror or single devices."""
    kind, w, l = group["kind"], group["w"], group["l"]
    devices = [(device["name"], device["fingers"]) for device in group["devices"]]
    name = group["name"]
    if kind == "cmim":
        if len(devices) != 1:
            raise ParameterError(f"group {name}: one capacitor per group")
        device, units = devices[0]
        top, bottom = nets[device]
        return [Part(device, kind, ("cmim", w, l, units), {"t": top, "b": bottom})]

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
        length = sum(fingers for _, fingers in devices) * (nm(l) + 2 * R["Cnt.f"] + R["Cnt.a"])
        rows = max(1, math.ceil(length / LONGEST_ROW))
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
        _, w, l, units = spec
        return cmim_array(layout, name, w, l, 1, units)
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


def parts_of(sizing_path):
    sizing = read_sizing(sizing_path)
    nets = device_nets(sizing_path)
    parts = []
    for group in groups(sizing):
        group = dict(group, w=um(group["w"]), l=um(group["l"]))
        parts += group_parts(group, nets)
    return parts


# ---- placement ---------------------------------------------------------------------

def place_row(parts, bottom):
    """Places parts left to right with their bottoms at bottom, centred on x = 0."""
    widths = [part.primitive.cell.bbox().width() for part in parts]
    left = grid_down(-(sum(widths) + PART_GAP * (len(parts) - 1)) // 2)
    for part, width in zip(parts, widths):
        box = part.primitive.cell.bbox()
        part.trans = kdb.Trans(kdb.Vector(left - box.left, bottom - box.bottom))
        left += width + PART_GAP


def outline(parts):
    box = kdb.Box()
    for part in parts:
        box += part.box()
    return box


# ---- wiring ----------------------------------------------------------------------

class Router:
    """Joins every pin to its net's Metal4 track through a Metal3 stub.

    Each net has a track in the band above the NMOS rows, and takes one in
    the band below them when a pin can reach only that one. Each pin gets
    one stub, at the first point along it whose stub and landing keep their
    spacing to every wire already drawn, towards the nearer band first. A
    pin under a stub of its own net joins it by a via. Pins with the
    fewest points are placed first. Risers right of the block join the two
    tracks of a net.
    """

    def __init__(self, canvas, upper, lower, riser, obstacles):
        self.canvas = canvas
        self.tracks = {(net, "upper"): y for net, y in upper.items()}
        self.lower = lower
        self.riser = riser
        self.metal2 = list(obstacles)
        self.metal3 = []
        self.reach = {key: [] for key in self.tracks}

    @staticmethod
    def near(box, boxes, space):
        grown = box.enlarged(space, space)
        return any(grown.overlaps(other) for other in boxes)

    @staticmethod
    def points(layer, box):
        margin = CAP + 5
        left, right = grid_up(box.left + margin), grid_down(box.right - margin)
        middle = grid_down(box.center().x)
        xs = sorted(range(left, right + 1, STEP), key=lambda x: (abs(x - middle), x))
        if right >= left and middle not in xs and left <= middle <= right:
            xs.insert(0, middle)
        ys = [grid_down(box.center().y)]
        if layer == tech.METAL1 and box.height() > 4 * PAD[1]:
            low, high = box.bottom + PAD[1], box.top - PAD[1]
            ys += [y for y in range(grid_up(low), high, 500) if y != ys[0]]
        return [(x, y) for y in ys for x in xs]

    def track(self, net, band):
        """The track's height, taken for net if it is new."""
        if (net, band) not in self.tracks:
            self.tracks[(net, band)] = self.free_track(net, band)
            self.reach[(net, band)] = []
        return self.tracks[(net, band)]

    def free_track(self, net, band):
        """The track's height without taking it."""
        if (net, band) in self.tracks:
            return self.tracks[(net, band)]
        used = [y for (_, other), y in self.tracks.items() if other == "lower"]
        return min(used) - PITCH if used else self.lower

    @staticmethod
    def stub(x, y, track):
        low, high = min(y, track) - CAP, max(y, track) + CAP
        if high - low < 2 * CAP + 200:
            high = low + 2 * CAP + 200
        return kdb.Box(x - WIRE // 2, low, x + WIRE // 2, high)

    def shared(self, net, x, y):
        """A stub of net already drawn over the point, which a via can join."""
        for other, box in self.metal3:
            if other == net and box.left <= x - VIA // 2 - R["Vn.c"] and x + VIA // 2 + R["Vn.c"] <= box.right \
                    and box.bottom + CAP <= y <= box.top - CAP:
                return box
        return None

    def fits(self, net, layer, x, y, track):
        stub = self.shared(net, x, y) or self.stub(x, y, track)
        others = [box for _, box in self.metal3 if box != stub]
        if self.near(stub, others, R["Mn.b"]):
            return None
        if layer == tech.METAL1:
            pad = kdb.Box(x - PAD[0] // 2, y - PAD[1] // 2, x + PAD[0] // 2, y + PAD[1] // 2)
            if self.near(pad, self.metal2, R["Mn.b"]):
                return None
            return pad
        return True

    def route(self, pins):
        options = []
        for net, layer, box in pins:
            if (net, "upper") not in self.tracks:
                raise ParameterError(f"pin on net {net} has no track")
            options.append((net, layer, box, self.points(layer, box)))
        options.sort(key=lambda option: len(option[3]))
        for net, layer, box, points in options:
            y = box.center().y
            bands = sorted(("upper", "lower"), key=lambda band: abs(self.free_track(net, band) - y))
            for band in bands:
                track = self.free_track(net, band)
                found = next(((x, y, landing) for x, y in points
                              if (landing := self.fits(net, layer, x, y, track)) is not None), None)
                if found:
                    break
            else:
                raise ParameterError(f"no room for a stub from the {net} pin at {box}")
            self.draw(net, band, layer, *found)

    def draw(self, net, band, layer, x, y, landing):
        canvas = self.canvas
        if layer == tech.METAL1:
            canvas.square(tech.VIA1, x, y, VIA)
            canvas.box(tech.METAL2, landing.left, landing.bottom, landing.right, landing.top)
            self.metal2.append(landing)
        canvas.square(tech.VIA2, x, y, VIA)
        if self.shared(net, x, y):
            return
        track = self.track(net, band)
        stub = self.stub(x, y, track)
        canvas.box(tech.METAL3, stub.left, stub.bottom, stub.right, stub.top)
        canvas.square(tech.VIA3, x, track, VIA)
        self.metal3.append((net, stub))
        self.reach[(net, band)].append(x)

    def reserve(self, net, box):
        """Metal3 drawn for net outside the stubs, a port pad."""
        self.metal3.append((net, box))

    def risers(self):
        x = self.riser
        for (net, band), xs in sorted(self.reach.items()):
            if band != "lower" or not xs:
                continue
            low, high = self.tracks[(net, "lower")], self.tracks[(net, "upper")]
            self.canvas.box(tech.METAL3, x - WIRE // 2, low - CAP, x + WIRE // 2, high + CAP)
            self.canvas.square(tech.VIA3, x, low, VIA)
            self.canvas.square(tech.VIA3, x, high, VIA)
            xs.append(x)
            self.reach[(net, "upper")].append(x)
            x += PITCH

    def trunks(self):
        self.risers()
        boxes = {}
        for key, xs in self.reach.items():
            if not xs:
                continue
            left, right = min(xs) - CAP, max(xs) + CAP
            if right - left < 2 * CAP + 200:
                right = left + 2 * CAP + 200
            y = self.tracks[key]
            boxes[key] = self.canvas.box(tech.METAL4, left, y - WIRE // 2, right, y + WIRE // 2)
        return boxes


def track_order(nets):
    """X and Z lowest, under the cap's bottom plate, then the cap's top plate."""
    first = list(UNDER_PLATE) + ["cg"]
    return [net for net in first if net in nets] + sorted(net for net in nets if net not in first)


# ---- block -------------------------------------------------------------------------

def build(sizing_path):
    """Returns the layout with top cell ddcc and the list of its parts."""
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell("ddcc")
    canvas = Canvas(layout, top)

    parts = parts_of(sizing_path)
    for part in parts:
        part.primitive = draw_part(layout, part)

    # rows: folded mirrors at the bottom, then the other NMOS, then PMOS
    nmos = [part for part in parts if part.kind == "nmos"]
    folded = [part for part in nmos if part.spec[0] == "mirror" and part.spec[-1] > 1]
    upper = [part for part in nmos if part not in folded]
    pmos = [part for part in parts if part.kind == "pmos"]
    caps = [part for part in parts if part.kind == "cmim"]

    bottom = 0
    for part in folded:
        place_row([part], bottom)
        bottom = outline([part]).top + ROW_GAP
    place_row(upper, bottom)
    nmos_box = outline(nmos).enlarged(CLEARANCE, CLEARANCE)
    ptap = ptap_ring(layout, "ddcc_ptap", nmos_box, RING / 1000)
    ptap_outer = nmos_box.enlarged(RING, RING)

    pmos_bottom = ptap_outer.top + WELL_GAP + RING + CLEARANCE
    place_row(pmos, pmos_bottom)
    pmos_box = outline(pmos).enlarged(CLEARANCE, CLEARANCE)
    nwell = nwell_ring(layout, "ddcc_nwell", pmos_box, RING / 1000)
    nwell_outer = pmos_box.enlarged(RING, RING)

    for part in parts:
        if part.kind != "cmim":
            top.insert(kdb.CellInstArray(part.primitive.cell.cell_index(), part.trans))
    for ring in (ptap, nwell):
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
    y = router.tracks[(bottom_net, "upper")]
    span = plate.width() - 2 * PITCH
    for index in range(BOTTOM_VIAS):
        x = grid_down(plate.left + PITCH + index * span // (BOTTOM_VIAS - 1))
        canvas.square(tech.VIA4, x, y, VIA)
        router.reach[(bottom_net, "upper")].append(x)

    layer, sheet = part.primitive.ports["t"]
    sheet = sheet.transformed(part.trans)
    x, y = grid_down(sheet.center().x), router.tracks[(top_net, "upper")]
    half = ISLAND // 2
    canvas.box(tech.METAL5, x - half, y - half, x + half, y + half)
    canvas.square(tech.TOPVIA1, x, y, R["TV1.a"])
    canvas.square(tech.VIA4, x, y, VIA)
    reach = grid_up(R["TM1.a"] // 2)
    canvas.box(tech.TOPMETAL1, x - reach, sheet.top - reach, x + reach, y + half + R["TV1.d"])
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
