# =============================================================================
# layout.py  bitcell and 16-row column layouts from the sizing file
# =============================================================================
"""The bitcell is drawn as a memory cell under logic rules.

Both inverters and the access devices stand on vertical diffusion strips
with the bitline contacts on the cell's lower edge and the supply contacts
on its upper edge, so that a cell mirrored about either edge shares them.
The read port lies beside the latch on one horizontal strip, its long input
gate along the row. Bitlines, supplies and the column line run up the
column on Metal2, and each row's word line and input line leave the cell on
Metal1 at its right and left edges.
"""
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from betony import tech
from betony.column.schematic import groups, read_sizing
from betony.primitives.common import R, Canvas, ParameterError, contact_centres, grid_down, grid_up, nm
from betony.primitives.route import VIA, via_pad

# ---- drawing sizes (nm) ----------------------------------------------------------

CUT = R["Cnt.a"]
HALF_CUT = CUT // 2
CONTACT_ACTIVE = CUT + 2 * R["Cnt.c"]         # diffusion under one contact
HALF_CONTACT = CONTACT_ACTIVE // 2
POLY_PAD = CUT + 2 * R["Cnt.d"]               # poly under one contact
HALF_PAD = POLY_PAD // 2
# contact to gate where the diffusion narrows between them, so that the
# step keeps its poly spacing as well
CONTACT_TO_GATE = max(HALF_CUT + R["Cnt.f"], HALF_CONTACT + R["Gat.d"])
LINE = R["M1.a"]                              # Metal1 through a contact
LINE_END = HALF_CUT + R["M1.c1"]              # contact centre to a Metal1 line end
VIA_PAD = 300                                 # Metal1 and Metal2 square under Via1, keeps M1.d
TRACK = 300                                   # Metal2 column lines
WELL_EDGE = max(R["NW.c"], R["NW.d"])         # P+ diffusion to well edge, well edge to N+
PIN_LENGTH = 600                              # Metal1 row pins past their contact
STRAP = R["Gat.a1"]                           # poly joining a gate to its pad

ROWS_PER_TIE = 4


@dataclass(frozen=True)
class Device:
    kind: str
    w: int
    l: int
    series: int = 1

    @property
    def span(self):
        """Length of the device's gates along the strip, with the poly space between series gates."""
        return self.series * self.l + (self.series - 1) * R["Gat.b"]


def devices_of(sizing_path):
    """Every device of the bitcell with its size in nm; each must have one finger."""
    sizing = read_sizing(sizing_path)
    devices = {}
    for group in groups(sizing):
        w, l = float(group["w"].rstrip("u")), float(group["l"].rstrip("u"))
        if group["kind"] not in tech.DEVICES:
            raise ParameterError(f"group {group['name']}: the bitcell draws MOS devices only, got {group['kind']}")
        for device in group["devices"]:
            if device["fingers"] != 1:
                raise ParameterError(f"{device['name']}: the bitcell draws one finger, got {device['fingers']}")
            devices[device["name"]] = Device(group["kind"], nm(w), nm(l), group["series"])
    stacked = sorted(name for name, device in devices.items() if device.series > 1 and name != "MRI")
    if stacked:
        raise ParameterError(f"{', '.join(stacked)}: the bitcell draws series gates for MRI alone")
    if devices["MA1"].l != devices["MA2"].l:
        raise ParameterError("MA1 and MA2 share the word line's poly and need one length")
    return sizing, devices


# ---- bitcell ------------------------------------------------------------------------

class Bitcell:
    """Coordinates of one bitcell, the bitline edge at y = 0 and the supply edge at y = height."""

    def __init__(self, devices):
        d = self.devices = devices

        # latch strips, left to right
        self.left_n = 0
        self.width_n_left = max(CONTACT_ACTIVE, d["MA1"].w, d["MN1"].w)
        well_left = self.left_n + self.width_n_left + WELL_EDGE
        self.left_p = well_left + WELL_EDGE
        self.width_p_left = max(CONTACT_ACTIVE, d["MP1"].w)

        # rows of the strips
        self.word = (HALF_CONTACT + R["Gat.d"], HALF_CONTACT + R["Gat.d"] + d["MA1"].l)
        self.node = self.word[1] + CONTACT_TO_GATE
        self.gate_left = self.node + CONTACT_TO_GATE
        # the right gates sit one pad and one space above the left, so the
        # two cross-coupling poly lines pass each other in the gap
        self.gate_right = self.gate_left + grid_up(R["Gat.b"] + HALF_PAD + STRAP // 2)
        tops = [self.gate_left + d["MN1"].l, self.gate_left + d["MP1"].l,
                self.gate_right + d["MN2"].l, self.gate_right + d["MP2"].l]
        self.height = max(tops) + CONTACT_TO_GATE

        # cross-coupling pads in the gap between the p strips
        self.centre_p_left = self.left_p + self.width_p_left // 2
        self.pad_q = self.centre_p_left + max(VIA_PAD // 2 + R["M1.b"] + LINE_END,
                                             self.width_p_left // 2 + R["Cnt.e"] + HALF_CUT,
                                             d["MP1"].w - self.width_p_left // 2 + R["Gat.c"] + R["Gat.b"] + HALF_PAD)
        self.pad_qb = self.pad_q + POLY_PAD + R["Gat.b"]
        self.width_p_right = max(CONTACT_ACTIVE, d["MP2"].w)
        self.centre_p_right = self.pad_qb + (self.pad_q - self.centre_p_left)
        self.right_p = self.centre_p_right + self.width_p_right // 2
        well_right = self.right_p + WELL_EDGE
        self.width_n_right = max(CONTACT_ACTIVE, d["MA2"].w, d["MN2"].w)
        self.right_n = well_right + WELL_EDGE + self.width_n_right
        self.well = (well_left, well_right)
        self.centre_n_left = self.left_n + self.width_n_left // 2
        self.centre_n_right = self.right_n - self.width_n_right // 2

        # read port, left of the latch: cl contact, input gate, select gate, vss contact
        endcap = R["Gat.c"]
        self.vss_left = min(self.left_n - TRACK // 2 - R["Mn.b"] - (self.width_n_left - TRACK) // 2,
                            self.left_n - endcap - R["Gat.d"] - max(HALF_CONTACT, d["MRQ"].w // 2))
        self.vss_left = grid_down(self.vss_left)
        self.select = (self.vss_left - CONTACT_TO_GATE - d["MRQ"].l, self.vss_left - CONTACT_TO_GATE)
        self.select_pad = (self.select[0] + self.select[1]) // 2
        self.select_pad = grid_down(self.select_pad)
        between = R["Gat.b"]
        if d["MRI"].series > 1:
            # series gates reach down past the select pad's height, so they clear the pad too
            between += max(0, self.select[0] - (self.select_pad - HALF_PAD))
        self.input = (self.select[0] - between - d["MRI"].span, self.select[0] - between)
        self.cl = self.input[0] - CONTACT_TO_GATE
        port_half = max(HALF_CONTACT, d["MRQ"].w // 2, d["MRI"].w // 2)
        gate_half = max(d["MRQ"].w, d["MRI"].w) // 2
        self.port = max(self.node + LINE // 2 + R["M1.b"] + VIA_PAD // 2,
                        self.node + HALF_PAD + R["Gat.b"] + gate_half + endcap)
        self.port = grid_up(self.port)
        self.in_pad = self.port - VIA_PAD // 2 - R["M1.b"] - LINE // 2
        self.in_pad = min(self.in_pad, self.port - gate_half - R["Cnt.e"] - HALF_CUT)
        self.in_pad = grid_down(self.in_pad)
        self.in_x = self.input[0] + HALF_PAD

        # the port's poly and diffusion keep their spacing to the mirrored neighbour
        room = self.height - self.port
        need = max(gate_half + endcap + R["Gat.b"] // 2, port_half + R["Act.b"] // 2,
                   VIA_PAD // 2 + R["M1.b"] // 2)
        if room < need:
            self.height += grid_up(need - room)

        # word line contact and the right vss track
        self.word_x = self.right_n + grid_up(max(R["Cnt.e"] + HALF_CUT,
                                                  VIA_PAD // 2 - self.width_n_right // 2 + R["M1.b"] + LINE_END))
        self.vss_right = self.centre_n_right + grid_up(TRACK + R["Mn.b"])
        self.left = self.cl - max(HALF_CONTACT, TRACK // 2) - R["Act.b"] // 2
        self.left = grid_down(self.left)
        self.right = max(self.vss_right + TRACK // 2 + R["Mn.b"] // 2, self.word_x + PIN_LENGTH)
        self.right = grid_up(self.right)

    # ---- pins and tracks

    def tracks(self):
        """Metal2 column lines: net and centre x."""
        return {"cl": self.cl, "vss": self.vss_left, "bl": self.centre_n_left,
                "vdd": self.centre_p_left, "vdd_right": self.centre_p_right,
                "blb": self.centre_n_right, "vss_right": self.vss_right}

    def word_pin(self):
        y = sum(self.word) // 2
        return kdb.Box(self.word_x - LINE_END, y - LINE // 2, self.right, y + LINE // 2)

    def input_pin(self):
        return kdb.Box(self.left, self.in_pad - LINE // 2, self.in_x + LINE_END, self.in_pad + LINE // 2)


def strip(canvas, edge, segments, straight):
    """A vertical diffusion strip of contact regions and gates.

    segments lists (name, low, high, width) from bottom to top, each drawn
    as one box from the straight edge at x = edge, on its left or right.
    """
    for _, low, high, width in segments:
        if straight == "left":
            canvas.box(tech.ACTIV, edge, low, edge + width, high)
        else:
            canvas.box(tech.ACTIV, edge - width, low, edge, high)


def contacts(canvas, box):
    """A row of contacts across a diffusion or poly box, on its middle line."""
    y = (box.bottom + box.top) // 2
    y = grid_down(y)
    for x in contact_centres(box.left, box.right, CUT, R["Cnt.b"], R["Cnt.c"]):
        canvas.square(tech.CONT, x, y, CUT)


def draw_read_port(canvas, c):
    """Diffusion, gates and contacts of the read port, from cl on the left to vss."""
    d = c.devices
    endcap = R["Gat.c"]
    port = c.port
    port_half = max(HALF_CONTACT, d["MRQ"].w // 2, d["MRI"].w // 2)
    canvas.box(tech.ACTIV, c.cl - HALF_CONTACT, port - port_half, c.cl + HALF_CONTACT, port + port_half)
    canvas.box(tech.ACTIV, c.cl, port - d["MRI"].w // 2, c.input[1], port + d["MRI"].w // 2)
    rp_half = min(d["MRI"].w, d["MRQ"].w) // 2
    canvas.box(tech.ACTIV, c.input[1], port - rp_half, c.select[0], port + rp_half)
    canvas.box(tech.ACTIV, c.select[0], port - d["MRQ"].w // 2, c.vss_left, port + d["MRQ"].w // 2)
    canvas.box(tech.ACTIV, c.vss_left - HALF_CONTACT, port - port_half, c.vss_left + HALF_CONTACT, port + port_half)
    canvas.square(tech.CONT, c.cl, port, CUT)
    canvas.square(tech.CONT, c.vss_left, port, CUT)

    gate_half = max(d["MRQ"].w, d["MRI"].w) // 2
    if d["MRI"].series == 1:
        canvas.box(tech.GATPOLY, c.input[0], port - d["MRI"].w // 2 - endcap, c.input[1], port + d["MRI"].w // 2 + endcap)
        canvas.box(tech.GATPOLY, c.input[0], c.in_pad - HALF_PAD, c.input[0] + POLY_PAD, port - gate_half)
    else:
        # series gates reach down to one poly bar at the pad's height
        for gate in range(d["MRI"].series):
            left = c.input[0] + gate * (d["MRI"].l + R["Gat.b"])
            canvas.box(tech.GATPOLY, left, port - d["MRI"].w // 2 - endcap, left + d["MRI"].l,
                       port + d["MRI"].w // 2 + endcap)
            canvas.box(tech.GATPOLY, left, c.in_pad - HALF_PAD, left + d["MRI"].l, port - gate_half)
        canvas.box(tech.GATPOLY, c.input[0], c.in_pad - HALF_PAD, c.input[1], c.in_pad + HALF_PAD)
    canvas.square(tech.CONT, c.in_x, c.in_pad, CUT)
    canvas.box(tech.GATPOLY, c.select[0], c.node, c.select[1], port + d["MRQ"].w // 2 + endcap)
    canvas.box(tech.GATPOLY, c.select_pad - HALF_PAD, c.node - HALF_PAD, c.select_pad + HALF_PAD, c.node + HALF_PAD)
    canvas.square(tech.CONT, c.select_pad, c.node, CUT)


def draw_bitcell(layout, devices, name="bitcell_core"):
    """The bitcell without ties; returns its cell and coordinates."""
    c = Bitcell(devices)
    d = devices
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    height = c.height

    # ---- latch diffusion
    def region(centre):
        return (centre - HALF_CONTACT, centre + HALF_CONTACT)

    left_segments = [
        ("bl", *region(0), c.width_n_left),
        ("MA1", region(0)[1], region(c.node)[0], d["MA1"].w),
        ("q", *region(c.node), c.width_n_left),
        ("MN1", region(c.node)[1], region(height)[0], d["MN1"].w),
        ("vss", *region(height), c.width_n_left),
    ]
    strip(canvas, c.left_n, left_segments, "left")
    right_segments = [
        ("blb", *region(0), c.width_n_right),
        ("MA2", region(0)[1], region(c.node)[0], d["MA2"].w),
        ("qb", *region(c.node), c.width_n_right),
        ("MN2", region(c.node)[1], region(height)[0], d["MN2"].w),
        ("vss", *region(height), c.width_n_right),
    ]
    strip(canvas, c.right_n, right_segments, "right")
    strip(canvas, c.left_p, [
        ("q", *region(c.node), c.width_p_left),
        ("MP1", region(c.node)[1], region(height)[0], d["MP1"].w),
        ("vdd", *region(height), c.width_p_left),
    ], "left")
    strip(canvas, c.right_p, [
        ("qb", *region(c.node), c.width_p_right),
        ("MP2", region(c.node)[1], region(height)[0], d["MP2"].w),
        ("vdd", *region(height), c.width_p_right),
    ], "right")

    # contacts of the strips
    for left, width in ((c.left_n, c.width_n_left), (c.right_n - c.width_n_right, c.width_n_right)):
        for y in (0, c.node, height):
            contacts(canvas, kdb.Box(left, y - HALF_CONTACT, left + width, y + HALF_CONTACT))
    for left, width in ((c.left_p, c.width_p_left), (c.right_p - c.width_p_right, c.width_p_right)):
        for y in (c.node, height):
            contacts(canvas, kdb.Box(left, y - HALF_CONTACT, left + width, y + HALF_CONTACT))

    # ---- poly
    endcap = R["Gat.c"]
    word = c.word
    canvas.box(tech.GATPOLY, c.left_n - endcap, word[0], c.word_x + HALF_PAD, word[1])
    word_middle = (word[0] + word[1]) // 2
    canvas.box(tech.GATPOLY, c.word_x - HALF_PAD, word_middle - HALF_PAD,
               c.word_x + HALF_PAD, word_middle - HALF_PAD + POLY_PAD)
    canvas.square(tech.CONT, c.word_x, word_middle, CUT)

    # gates of q's inverter (on qb) and the poly line to the qb pad
    g = c.gate_left
    canvas.box(tech.GATPOLY, c.left_n - endcap, g, c.left_n + d["MN1"].w + endcap, g + d["MN1"].l)
    canvas.box(tech.GATPOLY, c.left_p - endcap, g, c.left_p + d["MP1"].w + endcap, g + d["MP1"].l)
    strap = STRAP
    canvas.box(tech.GATPOLY, c.left_n - endcap, g, c.pad_qb + HALF_PAD, g + strap)
    pad_qb_y = g + strap // 2
    pad_qb_y = grid_down(pad_qb_y)
    canvas.box(tech.GATPOLY, c.pad_qb - HALF_PAD, pad_qb_y - HALF_PAD, c.pad_qb + HALF_PAD, pad_qb_y + HALF_PAD)
    canvas.square(tech.CONT, c.pad_qb, pad_qb_y, CUT)

    # gates of qb's inverter (on q) and the poly line to the q pad
    g = c.gate_right
    canvas.box(tech.GATPOLY, c.right_n - d["MN2"].w - endcap, g, c.right_n + endcap, g + d["MN2"].l)
    canvas.box(tech.GATPOLY, c.right_p - d["MP2"].w - endcap, g, c.right_p + endcap, g + d["MP2"].l)
    canvas.box(tech.GATPOLY, c.pad_q - HALF_PAD, g, c.right_n + endcap, g + strap)
    pad_q_y = g + strap // 2
    pad_q_y = grid_down(pad_q_y)
    canvas.box(tech.GATPOLY, c.pad_q - HALF_PAD, pad_q_y - HALF_PAD, c.pad_q + HALF_PAD, pad_q_y + HALF_PAD)
    canvas.square(tech.CONT, c.pad_q, pad_q_y, CUT)

    # ---- read port
    draw_read_port(canvas, c)

    # ---- Metal1
    half = LINE // 2
    # q: select gate, both q contacts, up to its pad in the gap
    canvas.box(tech.METAL1, c.select_pad - LINE_END, c.node - half, c.pad_q + LINE_END, c.node + half)
    canvas.box(tech.METAL1, c.pad_q - half, c.node - half, c.pad_q + half, pad_q_y + LINE_END)
    # qb: both qb contacts, up to its pad
    canvas.box(tech.METAL1, c.pad_qb - LINE_END, c.node - half, c.centre_n_right + LINE_END, c.node + half)
    canvas.box(tech.METAL1, c.pad_qb - half, c.node - half, c.pad_qb + half, pad_qb_y + LINE_END)
    # supplies on the upper edge
    canvas.box(tech.METAL1, c.vss_left - VIA_PAD // 2, c.port, c.vss_left + VIA_PAD // 2, height + half)
    canvas.box(tech.METAL1, c.vss_left - half, height - half, c.centre_n_left + LINE_END, height + half)
    canvas.box(tech.METAL1, c.centre_n_right - LINE_END, height - half, c.vss_right, height + half)
    # row pins
    for pin in (c.word_pin(), c.input_pin()):
        canvas.box(tech.METAL1, pin.left, pin.bottom, pin.right, pin.top)

    # ---- Via1 to the column lines
    for x, y in ((c.centre_n_left, 0), (c.centre_n_right, 0), (c.centre_p_left, height),
                 (c.centre_p_right, height), (c.vss_right, height), (c.vss_left, c.port), (c.cl, c.port)):
        via_pad(canvas, x, y, VIA_PAD)

    # ---- Metal2 column lines
    for x in c.tracks().values():
        canvas.box(tech.METAL2, x - TRACK // 2, 0, x + TRACK // 2, height)

    # ---- well and implant, reaching past the supply edge as far as its
    # diffusion needs, where the mirrored neighbour's well continues
    low_p = c.node - HALF_CONTACT - R["pSD.c"]
    canvas.box(tech.NWELL, c.well[0], 0, c.well[1], height + HALF_CONTACT + R["NW.c"])
    canvas.box(tech.PSD, c.well[0], low_p, c.well[1], height + HALF_CONTACT + R["pSD.c"])
    return cell, c


# ---- tie row --------------------------------------------------------------------------

def tie_height():
    """Room for one tap strip between two bitline edges."""
    clear = HALF_CONTACT + R["Act.b"]
    return 2 * clear + CONTACT_ACTIVE


def tap(canvas, left, right, middle, substrate):
    """A strip of contacts on diffusion under Metal1, P+ for the substrate or N+ for a well."""
    low, high = middle - HALF_CONTACT, middle + HALF_CONTACT
    canvas.box(tech.ACTIV, left, low, right, high)
    if substrate:
        canvas.box(tech.PSD, left - R["pSD.c1"], low - R["pSD.c1"], right + R["pSD.c1"], high + R["pSD.c1"])
    contacts(canvas, kdb.Box(left, low, right, high))
    canvas.box(tech.METAL1, left, middle - LINE // 2, right, middle + LINE // 2)


def draw_tie(layout, c, name="column_tie"):
    """A row of substrate and well ties, joined to the supply lines, between two bitline edges."""
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    height = tie_height()
    middle = height // 2

    tie_left = (c.left + R["Act.b"] // 2, c.well[0] - R["NW.f"])
    tie_right = (c.well[1] + R["NW.f"], c.right - R["Act.b"] // 2)
    for left, right in (tie_left, tie_right):
        tap(canvas, left, right, middle, substrate=True)
    tap(canvas, c.well[0] + R["NW.e"], c.well[1] - R["NW.e"], middle, substrate=False)
    canvas.box(tech.NWELL, c.well[0], 0, c.well[1], height)

    for x in (c.vss_left, c.vss_right, c.centre_p_left, c.centre_p_right):
        via_pad(canvas, x, middle, VIA_PAD)

    # the two substrate ties meet only on Metal3, over the well tie's Metal1
    for x in (c.vss_left, c.vss_right):
        canvas.square(tech.VIA2, x, middle, VIA)
    canvas.box(tech.METAL3, c.vss_left - VIA_PAD // 2, middle - VIA_PAD // 2,
               c.vss_right + VIA_PAD // 2, middle + VIA_PAD // 2)
    for x in c.tracks().values():
        canvas.box(tech.METAL2, x - TRACK // 2, 0, x + TRACK // 2, height)
    return cell


def tie_reach(cell_height, rows_per_tie=ROWS_PER_TIE):
    """Largest distance in nm from N+ diffusion to a substrate tie, for cells of the given height.

    The farthest diffusion is the shared supply contact in the middle of a
    group, half a group above the tie row's own diffusion.
    """
    return rows_per_tie // 2 * cell_height + HALF_CONTACT + R["Act.b"]


def check_tie_reach(reach):
    limit = nm(tech.rule("LU.b"))
    if reach > limit:
        raise ParameterError(f"a tie row every {ROWS_PER_TIE} rows leaves N+ diffusion {reach / 1000:g} um "
                             f"from a substrate tie, beyond LU.b ({limit / 1000:g} um)")


# ---- top cells --------------------------------------------------------------------------

def label_tracks(canvas, c, y):
    """Column-line pins on Metal2 at height y."""
    for net, x in c.tracks().items():
        if net in ("vdd_right", "vss_right"):
            continue
        canvas.label(tech.METAL2, net, kdb.Box(x - TRACK // 2, y - TRACK // 2, x + TRACK // 2, y + TRACK // 2))


def stack(rows, height, what="rows"):
    """Transforms of the rows and the bottoms of the tie rows of a column of cells.

    A tie row lies below every group of four rows and above the last, and
    every odd row is mirrored, so that neighbours share their edges. what
    names the sizing key of the count in the error.
    """
    if rows % ROWS_PER_TIE:
        raise ParameterError(f"{what} = {rows} does not divide into groups of {ROWS_PER_TIE} between tie rows")
    placed, ties = [], []
    y = 0
    for row in range(rows):
        if row % ROWS_PER_TIE == 0:
            ties.append(y)
            y += tie_height()
        if row % 2 == 0:
            placed.append(kdb.Trans(0, y))
        else:
            placed.append(kdb.Trans(kdb.Trans.M0, 0, y + height))
        y += height
    ties.append(y)
    return placed, ties


def draw_column(layout, devices, rows):
    """The cim_column cell in layout; returns it and the bitcell's coordinates."""
    core, c = draw_bitcell(layout, devices)
    tie = draw_tie(layout, c)
    top = layout.create_cell("cim_column")
    canvas = Canvas(layout, top)
    placed, ties = stack(rows, c.height)
    for y in ties:
        top.insert(kdb.CellInstArray(tie.cell_index(), kdb.Trans(0, y)))
    for row, trans in enumerate(placed):
        top.insert(kdb.CellInstArray(core.cell_index(), trans))
        canvas.label(tech.METAL1, f"wl[{row}]", c.word_pin().transformed(trans))
        canvas.label(tech.METAL1, f"in[{row}]", c.input_pin().transformed(trans))
    label_tracks(canvas, c, ties[-1] + tie_height() // 2)
    return top, c


def build(sizing_path):
    """Returns the layouts of the bitcell and the column, and the bitcell's coordinates."""
    sizing, devices = devices_of(sizing_path)
    rows = sizing["column"]["rows"]
    layouts = {}

    # bitcell: one cell over one tie row, as the column places it
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    core, c = draw_bitcell(layout, devices)
    check_tie_reach(tie_reach(c.height))
    tie = draw_tie(layout, c)
    top = layout.create_cell("bitcell")
    top.insert(kdb.CellInstArray(tie.cell_index(), kdb.Trans(0, -tie_height())))
    top.insert(kdb.CellInstArray(core.cell_index(), kdb.Trans()))
    canvas = Canvas(layout, top)
    label_tracks(canvas, c, c.height // 2)
    canvas.label(tech.METAL1, "wl", c.word_pin())
    canvas.label(tech.METAL1, "in", c.input_pin())
    layouts["bitcell"] = layout

    # column: a tie row below every group of four and one above the last
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    draw_column(layout, devices, rows)
    layouts["cim_column"] = layout
    return layouts, c


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the bitcell and column layouts")
    parser.add_argument("sizing")
    parser.add_argument("--bitcell", required=True)
    parser.add_argument("--column", required=True)
    args = parser.parse_args(argv)
    try:
        layouts, _ = build(args.sizing)
    except ParameterError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, path in (("bitcell", args.bitcell), ("cim_column", args.column)):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        layouts[name].write(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
