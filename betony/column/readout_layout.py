# =============================================================================
# readout_layout.py  cim_readout layout around the column and the DDCC
# =============================================================================
"""The row drivers stand left of the column at its row pitch, each row's
input line joining the column on Metal1, and the replica stands right of
it as a column of read ports. Supplies, iu, cl and the DDCC's ports run on
Metal4 rails at the heights of the DDCC's port pads, over the periphery,
and reach the Metal2 tracks of the blocks through via stacks. cint and the
VIN capacitor lie over the periphery on Metal5 and TopMetal1.
"""
import argparse
import math
import sys
from pathlib import Path

import klayout.db as kdb

from betony import tech
from betony.column.layout import (
    CONTACT_ACTIVE, CONTACT_TO_GATE, CUT, HALF_CONTACT, HALF_CUT, HALF_PAD, LINE, LINE_END, TRACK, VIA_PAD, Device,
    devices_of, draw_column, draw_read_port, stack, tap, tie_height,
)
from betony.column.schematic import readout_groups
from betony.primitives.cmim import ISLAND, cmim_array, plate_cuts, top_island
from betony.primitives.common import R, Canvas, ParameterError, grid_down, grid_up, nm
from betony.primitives.mos import draw_row
from betony.primitives.rings import nwell_ring, ptap_ring
from betony.primitives.route import PITCH, VIA, WIRE, Router, via_pad

# ---- floorplan (nm) --------------------------------------------------------------

WELL_MARGIN = 300           # cell edge to the drivers' well
WORD_GAP = 2000             # column's word-line pins to the replica
STAIR = 3600                # replica to the reset switch, for the risers of its pads
RESET_BOTTOM = 4000
CAP_GAP = 5000              # between the two capacitors, and from cint to the DDCC
DDCC_LIFT = 600             # DDCC's lowest port above the periphery's top edge
RAIL_END = 600              # pin length at the left end of a rail
TAP = 500                   # Metal3 between Via2 and Via3, long enough for Mn.d

# ---- reset switch (nm) ------------------------------------------------------------

RING = 500
CLEARANCE = 500
PART_GAP = 1500
WELL_GAP = 3000

PLATE_VIAS = 6              # Via4 cuts from the vss rail to a bottom plate

# rails that the DDCC has no pad for, in the free heights above its z pad
OWN_RAILS = ("iu", "rst", "vrst")

# the DDCC's port pads and the rails that leave them; y2 and y3 join y1 at the pads
DDCC_RAILS = {"x": "cl", "z": "z", "ibias": "ibias", "vdd": "vdd", "vss": "vss", "y1": "vref"}
DDCC_PORTS = (*DDCC_RAILS, "y2", "y3")


def readout_devices(sizing):
    """Sizes of the periphery's MOS devices in nm and the capacitor groups, checked for the drawing."""
    row_groups, once = readout_groups(sizing)
    devices, caps = {}, {}
    for group in row_groups + once:
        w, l = nm(float(group["w"].rstrip("u"))), nm(float(group["l"].rstrip("u")))
        for device in group["devices"]:
            name, fingers = device["name"], device["fingers"]
            if group["kind"] == "cmim":
                caps[name] = (w, l, fingers)
                continue
            if fingers != 1 or group["series"] != 1:
                raise ParameterError(f"{name}: the read-out draws one finger of one gate, got {fingers} fingers "
                                     f"of {group['series']} series gates")
            devices[name] = Device(group["kind"], w, l)
    return devices, caps


# ---- row driver ---------------------------------------------------------------------

class Driver:
    """Coordinates of one row driver, its left edge at x = 0, drawn at the bitcell's height.

    A PMOS strip in a well band (MBP) and one NMOS strip (MBN, MDG, MDP) lie
    on the input pin's height. bit runs on a Metal1 lane below the strips to
    three gate pads, bitb and the line above them.
    """

    def __init__(self, devices, c):
        d = self.devices = devices
        for name in ("MBP", "MBN", "MDG", "MDP"):
            if d[name].w < CONTACT_ACTIVE:
                raise ParameterError(f"{name}: the row driver draws w of at least {CONTACT_ACTIVE / 1000:g} um, "
                                     f"got {d[name].w / 1000:g} um")
        self.height = c.height
        self.middle = c.in_pad
        half = max(d[name].w for name in ("MBP", "MBN", "MDG", "MDP")) // 2
        reach = max(VIA_PAD // 2 + R["M1.b"] + LINE // 2, half + R["Cnt.e"] + HALF_CUT)
        self.high = self.middle + reach
        self.low = self.middle - reach
        if self.low - HALF_PAD < R["Gat.b"] // 2 or self.high + HALF_PAD > self.height - R["Gat.b"] // 2:
            raise ParameterError(f"the row driver's gate pads do not fit a row {self.height / 1000:g} um high")

        # PMOS strip: vdd, MBP, bitb
        self.well = [WELL_MARGIN, 0]
        self.vdd = self.well[0] + R["NW.c"] + HALF_CONTACT
        self.gate_bp = self.vdd + CONTACT_TO_GATE
        self.bitb_p = self.gate_bp + d["MBP"].l + CONTACT_TO_GATE
        self.well[1] = self.bitb_p + HALF_CONTACT + R["NW.c"]

        # NMOS strip: bitb, MBN, vss, MDG, line, MDP, iu
        self.bitb_n = self.well[1] + R["NW.d"] + HALF_CONTACT
        self.gate_bn = self.bitb_n + CONTACT_TO_GATE
        self.vss = self.gate_bn + d["MBN"].l + CONTACT_TO_GATE
        self.gate_dg = self.vss + CONTACT_TO_GATE
        centre_dg = self.gate_dg + d["MDG"].l // 2
        self.line = max(self.gate_dg + d["MDG"].l + CONTACT_TO_GATE,
                        grid_up(centre_dg + LINE_END + R["M1.b"] + LINE // 2))
        self.gate_dp = self.line + CONTACT_TO_GATE
        self.iu = self.gate_dp + d["MDP"].l + CONTACT_TO_GATE
        self.drop = self.iu + VIA_PAD // 2 + R["M1.b"] + LINE // 2
        self.width = grid_up(self.drop + LINE // 2 + R["M1.b"])

    def gates(self):
        """(device, left edge, pad side) of every gate."""
        return [("MBP", self.gate_bp, "low"), ("MBN", self.gate_bn, "low"),
                ("MDG", self.gate_dg, "high"), ("MDP", self.gate_dp, "low")]

    def centre(self, device):
        left = dict((name, x) for name, x, _ in self.gates())[device]
        return left + self.devices[device].l // 2

    def tracks(self):
        """Metal2 lines: net and centre x."""
        return {"vdd": self.vdd, "vss": self.vss, "iu": self.iu}

    def bit_pin(self):
        return kdb.Box(0, self.low - LINE // 2, PITCH, self.low + LINE // 2)

    def joint(self, reach):
        """Metal1 from the line's drop to reach past the right edge, over the column's input pin."""
        return kdb.Box(self.drop - LINE // 2, self.middle - LINE // 2, self.width + reach, self.middle + LINE // 2)


def draw_strip(canvas, y, contacts_x, gates):
    """Diffusion of contact regions at contacts_x with gates (left, device) between them."""
    for (x0, x1), (_, device) in zip(zip(contacts_x, contacts_x[1:]), gates):
        canvas.box(tech.ACTIV, x0, y - device.w // 2, x1, y + device.w // 2)
    for index, x in enumerate(contacts_x):
        near = [device.w for _, device in gates[max(0, index - 1):index + 1]]
        half = max([HALF_CONTACT] + [w // 2 for w in near])
        canvas.box(tech.ACTIV, x - HALF_CONTACT, y - half, x + HALF_CONTACT, y + half)
        canvas.square(tech.CONT, x, y, CUT)


def draw_driver(layout, driver, name="row_driver"):
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    d, y = driver.devices, driver.middle

    # diffusion
    draw_strip(canvas, y, [driver.vdd, driver.bitb_p], [(driver.gate_bp, d["MBP"])])
    draw_strip(canvas, y, [driver.bitb_n, driver.vss, driver.line, driver.iu],
               [(driver.gate_bn, d["MBN"]), (driver.gate_dg, d["MDG"]), (driver.gate_dp, d["MDP"])])

    # gates and their pads
    endcap = R["Gat.c"]
    for device, left, side in driver.gates():
        size = d[device]
        centre = left + size.l // 2
        canvas.box(tech.GATPOLY, left, y - size.w // 2 - endcap, left + size.l, y + size.w // 2 + endcap)
        pad = driver.low if side == "low" else driver.high
        canvas.box(tech.GATPOLY, left, min(pad, y), left + size.l, max(pad, y))
        canvas.box(tech.GATPOLY, centre - HALF_PAD, pad - HALF_PAD, centre + HALF_PAD, pad + HALF_PAD)
        canvas.square(tech.CONT, centre, pad, CUT)

    # Metal1: bitb from the inverter to MDG's gate, the line over MDP to its drop, bit under the strips
    half = LINE // 2
    high, low = driver.high, driver.low
    canvas.box(tech.METAL1, driver.bitb_p - LINE_END, y - half, driver.bitb_n + LINE_END, y + half)
    canvas.box(tech.METAL1, driver.bitb_n - half, y - half, driver.bitb_n + half, high + half)
    canvas.box(tech.METAL1, driver.bitb_n - half, high - half, driver.centre("MDG") + LINE_END, high + half)
    canvas.box(tech.METAL1, driver.line - half, y - LINE_END, driver.line + half, high + half)
    canvas.box(tech.METAL1, driver.line - half, high - half, driver.drop + half, high + half)
    canvas.box(tech.METAL1, driver.drop - half, y - half, driver.drop + half, high + half)
    canvas.box(tech.METAL1, 0, low - half, driver.centre("MDP") + LINE_END, low + half)

    # supplies and iu to their Metal2 lines
    for x in driver.tracks().values():
        via_pad(canvas, x, y, VIA_PAD)
        canvas.box(tech.METAL2, x - TRACK // 2, 0, x + TRACK // 2, driver.height)

    # the well band runs through every row and tie row
    canvas.box(tech.NWELL, driver.well[0], 0, driver.well[1], driver.height)
    canvas.box(tech.PSD, driver.well[0], 0, driver.well[1], driver.height)
    return cell


def draw_tie_row(layout, name, taps, supplies, tracks, well=None):
    """A tie row: taps (left, right, substrate), Via1 from them to the supply lines, and the Metal2 lines."""
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    height = tie_height()
    middle = height // 2
    for left, right, substrate in taps:
        tap(canvas, left, right, middle, substrate)
    if well:
        canvas.box(tech.NWELL, well[0], 0, well[1], height)
    for x in supplies:
        via_pad(canvas, x, middle, VIA_PAD)
    for x in tracks:
        canvas.box(tech.METAL2, x - TRACK // 2, 0, x + TRACK // 2, height)
    return cell


def draw_driver_tie(layout, driver):
    """Well tie in the band and a substrate tie that meets the column's own at its left edge."""
    well = driver.well
    taps = [(well[0] + R["NW.e"], well[1] - R["NW.e"], False),
            (well[1] + R["NW.f"], driver.width + R["Act.b"] // 2, True)]
    return draw_tie_row(layout, "row_driver_tie", taps, [driver.vdd, driver.vss], driver.tracks().values(), well)


# ---- replica -------------------------------------------------------------------------

def replica_tracks(c):
    return {"iu": c.cl, "vss": c.vss_left, "vdd": c.centre_p_left}


def replica_right(c):
    return grid_up(c.centre_p_left + TRACK // 2 + R["Mn.b"])


def draw_replica_port(layout, c, name="replica_port"):
    """The bitcell's read port with its input gate on cl (a diode on iu) and its select gate on vdd."""
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    draw_read_port(canvas, c)
    half = LINE // 2
    pin = c.input_pin()
    canvas.box(tech.METAL1, pin.left, pin.bottom, pin.right, pin.top)
    canvas.box(tech.METAL1, c.cl - VIA_PAD // 2, pin.bottom, c.cl + VIA_PAD // 2, c.port)
    canvas.box(tech.METAL1, c.select_pad - LINE_END, c.node - half, c.centre_p_left, c.node + half)
    for x, y in ((c.cl, c.port), (c.vss_left, c.port), (c.centre_p_left, c.node)):
        via_pad(canvas, x, y, VIA_PAD)
    for x in replica_tracks(c).values():
        canvas.box(tech.METAL2, x - TRACK // 2, 0, x + TRACK // 2, c.height)
    return cell


def draw_replica_tie(layout, c):
    taps = [(c.left + R["Act.b"] // 2, replica_right(c) - R["Act.b"] // 2, True)]
    return draw_tie_row(layout, "replica_tie", taps, [c.vss_left], replica_tracks(c).values())


def draw_stack(layout, name, row, tie, rows, height, what):
    """A column of rows of one cell with their tie rows, as cim_column is placed."""
    cell = layout.create_cell(name)
    placed, ties = stack(rows, height, what)
    for y in ties:
        cell.insert(kdb.CellInstArray(tie.cell_index(), kdb.Trans(0, y)))
    for trans in placed:
        cell.insert(kdb.CellInstArray(row.cell_index(), trans))
    return cell, placed, ties


# ---- reset switch -----------------------------------------------------------------------

# the inverter's devices stand first in their rings, their sources joined to the ring beside them
RESET_NETS = {
    "MTN": {"d": "rstb", "g": "rst", "s": "vss"},
    "MSN": {"d": "z", "g": "rst", "s": "vrst"},
    "MTP": {"d": "rstb", "g": "rst", "s": "vdd"},
    "MSP": {"d": "z", "g": "rstb", "s": "vrst"},
}
RESET_TRACKS = ("z", "vrst", "rst", "rstb", "vss", "vdd")
RESET_PADS = ("z", "vrst", "rst", "vss", "vdd")


def switch_device(layout, name, size):
    """One finger with its gate strap below the diffusion.

    The gate's stub then runs down and the two strips' stubs run up beside each other.
    """
    cell = layout.create_cell(name)
    ports, _, _ = draw_row(Canvas(layout, cell), size.kind, size.w, size.l, [(["g"], ["s", "d"])], {"g": "bottom"})
    return cell, ports


def place_parts(parts, left):
    """Left to right from left with their bottoms at y = 0; returns their outline."""
    outline = kdb.Box()
    for part in parts:
        box = part["cell"].bbox()
        part["trans"] = kdb.Trans(kdb.Vector(left - box.left, -box.bottom))
        outline += box.transformed(part["trans"])
        left += box.width() + PART_GAP
    return outline


def draw_reset(layout, devices, name="reset_switch"):
    """The reset switch and rst's inverter in two rings side by side, wired on Metal4 tracks.

    Returns the cell and the Metal3 pads of its nets at its left edge.
    """
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    parts = []
    for device, nets in RESET_NETS.items():
        size = devices[device]
        part_cell, ports = switch_device(layout, f"reset_{device}", size)
        parts.append({"kind": size.kind, "cell": part_cell, "ports": ports, "nets": nets})

    inner_n = place_parts([part for part in parts if part["kind"] == "nmos"], 0).enlarged(CLEARANCE, CLEARANCE)
    ptap = ptap_ring(layout, f"{name}_ptap", inner_n, RING / 1000)
    outer_n = inner_n.enlarged(RING, RING)
    inner_p = place_parts([part for part in parts if part["kind"] == "pmos"],
                          outer_n.right + WELL_GAP + RING + CLEARANCE).enlarged(CLEARANCE, CLEARANCE)
    nwell = nwell_ring(layout, f"{name}_nwell", inner_p, RING / 1000)
    outer_p = inner_p.enlarged(RING, RING)
    for part in parts:
        cell.insert(kdb.CellInstArray(part["cell"].cell_index(), part["trans"]))
    for ring in (ptap, nwell):
        cell.insert(kdb.CellInstArray(ring.cell.cell_index(), kdb.Trans()))

    # a source on the ring's own net reaches the ring's left side on Metal2
    rings = {"vss": inner_n.left - RING // 2, "vdd": inner_p.left - RING // 2}
    pins = []
    for part in parts:
        for port, (layer, box) in part["ports"].items():
            net, box = part["nets"][port], box.transformed(part["trans"])
            if net in rings:
                y = grid_down(box.center().y)
                canvas.box(tech.METAL2, rings[net], box.bottom, box.right, box.top)
                via_pad(canvas, rings[net], y, VIA_PAD)
            else:
                pins.append((net, layer, box))
    pins.append(("vss", tech.METAL1, ptap.ports["vss"][1].moved(0, inner_n.height() + RING)))
    pins.append(("vdd", tech.METAL1, nwell.ports["vdd"][1].moved(0, inner_p.height() + RING)))

    first = max(outer_n.top, outer_p.top) + PITCH
    tracks = {net: first + index * PITCH for index, net in enumerate(RESET_TRACKS)}
    obstacles = [polygon.bbox() for polygon in
                 kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.METAL2))).each()]
    left = outer_n.left - 2 * PITCH
    router = Router(canvas, tracks, min(outer_n.bottom, outer_p.bottom) - PITCH, outer_p.right + 2 * PITCH, obstacles)
    pads = {}
    for net in RESET_PADS:
        y = tracks[net]
        pads[net] = canvas.box(tech.METAL3, left, y - WIRE // 2, left + 2 * PITCH, y + WIRE // 2)
        canvas.square(tech.VIA3, left + PITCH, y, VIA)
        router.reserve(net, pads[net])
        router.reach[(net, "upper")].append(left + PITCH)
    router.route(pins)
    router.trunks()
    return cell, pads


# ---- capacitors -------------------------------------------------------------------------

def draw_cap(layout, name, size):
    w, l, units = size
    columns = math.ceil(math.sqrt(units))
    rows = math.ceil(units / columns)
    if rows * columns != units:
        raise ParameterError(f"{name}: {units} units do not fill a rectangle of {rows} by {columns}")
    return cmim_array(layout, name, w / 1000, l / 1000, rows, columns)


def join_plates(canvas, primitive, trans, bottom_y, top_y, island_x):
    """Via4 cuts from the bottom plate to the rail under it, and the top plate over an island on its rail."""
    plate_cuts(canvas, primitive.cell.bbox().transformed(trans), bottom_y, PLATE_VIAS)

    sheet = primitive.ports["t"][1].transformed(trans)
    half = ISLAND // 2
    top_island(canvas, island_x, top_y)
    reach = grid_up(R["TM1.a"] // 2)
    left, right = sorted((sheet.center().x, island_x))
    canvas.box(tech.TOPMETAL1, grid_down(left) - half - R["TV1.d"], top_y - reach,
               grid_up(right) + half + R["TV1.d"], top_y + reach)


# ---- top cell ----------------------------------------------------------------------------

def ddcc_pads(layout, cell):
    """The DDCC's port pads on Metal3, by net, from its labels."""
    pins = kdb.Region(cell.shapes(layout.layer(*tech.METAL3_PIN)))
    pads = {}
    for shape in cell.shapes(layout.layer(*tech.METAL3_TEXT)).each():
        if shape.is_text():
            point = kdb.Point(shape.text.x, shape.text.y)
            boxes = [polygon.bbox() for polygon in pins.each() if polygon.bbox().contains(point)]
            if boxes:
                pads[shape.text.string] = boxes[0]
    missing = set(DDCC_PORTS) - set(pads)
    if missing:
        raise ParameterError(f"the DDCC layout has no port pads for {sorted(missing)}")
    return pads


def tap_track(canvas, x, top, y):
    """A Metal2 line from a block's top edge up to a rail at y, with Via2 and Via3 onto the rail."""
    canvas.box(tech.METAL2, x - TRACK // 2, top, x + TRACK // 2, y + TRACK // 2)
    canvas.square(tech.VIA2, x, y, VIA)
    canvas.box(tech.METAL3, x - TRACK // 2, y - TAP // 2, x + TRACK // 2, y + TAP // 2)
    canvas.square(tech.VIA3, x, y, VIA)


def build(sizing_path, ddcc_path):
    """Returns the layout with top cell cim_readout."""
    sizing, cell_devices = devices_of(sizing_path)
    rows = sizing["column"]["rows"]
    devices, caps = readout_devices(sizing)
    if not Path(ddcc_path).is_file():
        raise ParameterError(f"{ddcc_path}: no DDCC layout")

    layout = kdb.Layout()
    layout.read(str(ddcc_path))
    layout.dbu = tech.DBU
    ddcc = layout.cell("ddcc")
    if ddcc is None:
        raise ParameterError(f"{ddcc_path}: no cell named ddcc")
    top = layout.create_cell("cim_readout")
    canvas = Canvas(layout, top)

    # ---- column and its row drivers
    column, c = draw_column(layout, cell_devices, rows)
    driver = Driver(devices, c)
    drivers, placed, ties = draw_stack(layout, "row_drivers", draw_driver(layout, driver),
                                       draw_driver_tie(layout, driver), rows, c.height, "rows")
    column_x = driver.width - c.left
    top.insert(kdb.CellInstArray(drivers.cell_index(), kdb.Trans()))
    top.insert(kdb.CellInstArray(column.cell_index(), kdb.Trans(column_x, 0)))
    height = ties[-1] + tie_height()

    # each row's line joins the column's input pin here
    for row, trans in enumerate(placed):
        joint = driver.joint(VIA_PAD).transformed(trans)
        canvas.box(tech.METAL1, joint.left, joint.bottom, joint.right, joint.top)
        canvas.label(tech.METAL1, f"line{row}", joint)
        canvas.label(tech.METAL1, f"bit[{row}]", driver.bit_pin().transformed(trans))
        canvas.label(tech.METAL1, f"wl[{row}]", c.word_pin().transformed(trans).moved(column_x, 0))
    for net in ("bl", "blb"):
        x = column_x + c.tracks()[net]
        y = ties[-1] + tie_height() // 2
        canvas.label(tech.METAL2, net, kdb.Box(x - TRACK // 2, y - TRACK // 2, x + TRACK // 2, y + TRACK // 2))

    # ---- replica
    replica, _, _ = draw_stack(layout, "replica", draw_replica_port(layout, c), draw_replica_tie(layout, c),
                               sizing["readout"]["replica_ports"], c.height, "replica_ports")
    replica_x = column_x + c.right + WORD_GAP - c.left
    top.insert(kdb.CellInstArray(replica.cell_index(), kdb.Trans(replica_x, 0)))

    # ---- reset switch
    reset, reset_pads = draw_reset(layout, devices)
    reset_box = reset.bbox()
    reset_trans = kdb.Trans(replica_x + replica_right(c) + STAIR - reset_box.left, RESET_BOTTOM - reset_box.bottom)
    top.insert(kdb.CellInstArray(reset.cell_index(), reset_trans))
    periphery_right = reset_box.transformed(reset_trans).right

    # ---- capacitors over the periphery, the DDCC right of them
    cvin = draw_cap(layout, "readout_cvin", caps["CVIN"])
    cint = draw_cap(layout, "readout_cint", caps["CINT"])
    cvin_box, cint_box = cvin.cell.bbox(), cint.cell.bbox()
    cint_left = cvin_box.width() + CAP_GAP - cint_box.left
    caps_right = cint_left + cint_box.right

    pads = ddcc_pads(layout, ddcc)
    ddcc_box = ddcc.bbox()
    lowest = min(pad.center().y for pad in pads.values())
    ddcc_trans = kdb.Trans(max(caps_right, periphery_right) + CAP_GAP - ddcc_box.left,
                           height + DDCC_LIFT - lowest)
    top.insert(kdb.CellInstArray(ddcc.cell_index(), ddcc_trans))
    pads = {net: pad.transformed(ddcc_trans) for net, pad in pads.items()}

    # ---- rails: the DDCC's ports at their pads' heights, then iu, rst and vrst above z
    rails = {rail: pads[port].center().y for port, rail in DDCC_RAILS.items()}
    rail_end = {rail: pads[port].left + PITCH + WIRE // 2 for port, rail in DDCC_RAILS.items()}
    free = sorted(set(range(rails["z"] + PITCH, rails["ibias"] - PITCH + 1, PITCH)) - set(rails.values()))
    if len(free) < len(OWN_RAILS):
        raise ParameterError("no room for the read-out's own rails between the DDCC's z and ibias pads")
    rails.update(zip(OWN_RAILS, free))
    pad = pads["y1"]
    canvas.box(tech.METAL3, pad.left, pad.bottom, pad.left + WIRE, pads["y3"].top)

    # ---- taps of the blocks' Metal2 lines
    taps = [(column_x + c.cl, "cl"), (column_x + c.centre_p_left, "vdd"), (column_x + c.vss_left, "vss")]
    taps += [(x, net) for net, x in driver.tracks().items()]
    taps += [(replica_x + x, net) for net, x in replica_tracks(c).items()]
    for x, net in taps:
        tap_track(canvas, x, height, rails[net])
        rail_end[net] = max(rail_end.get(net, x), x + WIRE // 2)

    # risers from the reset switch's pads, the highest pad nearest
    reset_left = reset_box.transformed(reset_trans).left
    order = sorted(RESET_PADS, key=lambda net: -reset_pads[net].center().y)
    for index, net in enumerate(order):
        box = reset_pads[net].transformed(reset_trans)
        x = reset_left - (index + 1) * PITCH
        y = box.center().y
        canvas.box(tech.METAL3, x - WIRE // 2, y - WIRE // 2, box.left + WIRE, y + WIRE // 2)
        canvas.box(tech.METAL3, x - WIRE // 2, y - WIRE // 2, x + WIRE // 2, rails[net] + WIRE // 2)
        canvas.square(tech.VIA3, x, rails[net], VIA)
        rail_end[net] = max(rail_end.get(net, x), x + WIRE // 2)

    # the VIN capacitor centred on the rails, cint as low as it can lie over them
    low, high = min(rails.values()) - WIRE - PITCH, max(rails.values()) + WIRE + PITCH
    middle = grid_down((low + high) // 2)
    cvin_trans = kdb.Trans(-cvin_box.left, middle - cvin_box.center().y)
    cint_bottom = min(max(0, high - cint_box.height()), low)
    cint_trans = kdb.Trans(cint_left, cint_bottom - cint_box.bottom)
    for primitive, trans in ((cvin, cvin_trans), (cint, cint_trans)):
        top.insert(kdb.CellInstArray(primitive.cell.cell_index(), trans))
        plate = primitive.cell.bbox().transformed(trans)
        if not (plate.bottom < min(rails.values()) - WIRE and plate.top > max(rails.values()) + WIRE):
            raise ParameterError(f"{primitive.cell.name} does not span the rails")

    # capacitor plates: bottoms on vss, tops on islands over iu (between the caps) and z (right of cint)
    cvin_island = grid_down(cvin_box.width() + CAP_GAP // 2)
    cint_island = grid_down(caps_right + CAP_GAP // 2)
    join_plates(canvas, cvin, cvin_trans, rails["vss"], rails["iu"], cvin_island)
    join_plates(canvas, cint, cint_trans, rails["vss"], rails["z"], cint_island)
    rail_end["iu"] = max(rail_end["iu"], cvin_island + WIRE // 2)

    # rails, each with its pin at the left edge
    for net, y in rails.items():
        canvas.box(tech.METAL4, 0, y - WIRE // 2, rail_end[net], y + WIRE // 2)
        if net != "cl":
            canvas.label(tech.METAL4, net, kdb.Box(0, y - WIRE // 2, RAIL_END, y + WIRE // 2))
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the read-out layout")
    parser.add_argument("sizing")
    parser.add_argument("--ddcc", required=True, help="the DDCC's GDS, whose cell ddcc is placed as drawn")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        layout = build(args.sizing, args.ddcc)
    except ParameterError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
