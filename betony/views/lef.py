# =============================================================================
# lef.py  LEF abstract of a drawn cell
# =============================================================================
"""Writes the LEF 5.8 macro of one cell of a GDS file.

Pins are the pin-purpose shapes under the port labels of the top cell, in
the subcircuit's port order, with direction and use from the pin table.
"""
import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from betony import tech
from betony.checks.layout import CheckError, read_layout
from betony.views.pins import PinError, read_pins, subckt_ports

PROGRAM = "python3 -m betony.views.lef"
LEF_UNITS = 1000    # database units per um in the LEF

# ---- routing layers ----------------------------------------------------------------
# Name in the kit's technology LEF, drawing layer and least space in um.

ROUTING = [
    ("Metal1",    tech.METAL1,    tech.rule("M1.b")),
    ("Metal2",    tech.METAL2,    tech.rule("Mn.b")),
    ("Metal3",    tech.METAL3,    tech.rule("Mn.b")),
    ("Metal4",    tech.METAL4,    tech.rule("Mn.b")),
    ("Metal5",    tech.METAL5,    tech.rule("Mn.b")),
    ("TopMetal1", tech.TOPMETAL1, tech.rule("TM1.b")),
    ("TopMetal2", tech.TOPMETAL2, tech.rule("TM2.b")),
]

CUTS = [tech.VIA1, tech.VIA2, tech.VIA3, tech.VIA4, tech.TOPVIA1, tech.TOPVIA2]

DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
USES = {"signal": "SIGNAL", "analog": "ANALOG", "power": "POWER", "ground": "GROUND"}


class InputError(Exception):
    pass


class LayoutError(Exception):
    pass


# ---- reading ----------------------------------------------------------------------

def read_cell(path, name):
    try:
        layout = read_layout(path)
    except CheckError as error:
        raise InputError(str(error)) from error
    cell = layout.cell(name)
    if cell is None:
        raise InputError(f"{path}: no cell {name}")
    if not round(layout.dbu * LEF_UNITS, 9).is_integer():
        raise InputError(f"{path}: database unit {layout.dbu} um is off the LEF's 1 nm grid")
    return layout, cell


def read_ports(spice, pins, cell):
    try:
        ports = subckt_ports(spice, cell)
        return read_pins(pins, cell, ports)
    except PinError as error:
        raise InputError(str(error)) from error


def region(layout, cell, spec, flat=True):
    index = layout.find_layer(kdb.LayerInfo(*spec))
    if index is None:
        return kdb.Region()
    shapes = cell.begin_shapes_rec(index) if flat else cell.shapes(index)
    return kdb.Region(shapes).merged()


def rectangles(area, what):
    """A merged Manhattan region as rectangles, sorted."""
    boxes = []
    for piece in area.merged().decompose_trapezoids_to_region(kdb.Polygon.TD_htrapezoids).each():
        if not piece.is_box():
            raise LayoutError(f"{what} is not Manhattan near {piece.bbox()}")
        boxes.append(piece.bbox())
    return sorted(boxes, key=lambda box: (box.left, box.bottom, box.right, box.top))


# ---- connectivity -------------------------------------------------------------------

class Nets:
    """The metal stack of a cell flattened into nets, probed by layer and point."""

    def __init__(self, layout, cell):
        self.extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
        self.metals = {}
        previous = None
        for index, (name, spec, _) in enumerate(ROUTING):
            metal = self.layer(layout, spec, name)
            self.extractor.connect(metal)
            if previous is not None:
                cut = self.layer(layout, CUTS[index - 1], f"cut{index}")
                self.extractor.connect(previous, cut)
                self.extractor.connect(cut, metal)
            self.metals[name] = metal
            previous = metal
        self.extractor.extract_netlist()

    def layer(self, layout, spec, name):
        index = layout.find_layer(kdb.LayerInfo(*spec))
        if index is None:
            index = layout.layer(*spec)
        return self.extractor.make_layer(index, name)

    def net(self, name, point):
        found = self.extractor.probe_net(self.metals[name], point)
        return None if found is None else found.cluster_id


# ---- pins -----------------------------------------------------------------------------

def port_labels(layout, cell):
    """Texts of the top cell on the pin and text purposes, as (text, metal name, point)."""
    found = set()
    for name, spec, _ in ROUTING:
        for purpose in (tech.PIN_LAYERS[spec], tech.TEXT_LAYERS[spec]):
            index = layout.find_layer(kdb.LayerInfo(*purpose))
            if index is None:
                continue
            for shape in cell.shapes(index).each(kdb.Shapes.STexts):
                found.add((shape.text.string, name, shape.text.trans.disp.to_p()))
    return sorted(found, key=lambda label: (label[0], label[1], label[2].x, label[2].y))


def find_pins(layout, cell, ports):
    """Pin rectangles of every port, as name -> sorted [(metal name, Box)]."""
    labels = port_labels(layout, cell)
    nets = Nets(layout, cell)
    drawn = {name: (region(layout, cell, tech.PIN_LAYERS[spec], flat=False), region(layout, cell, spec))
             for name, spec, _ in ROUTING}
    pins = {}
    for port in ports:
        own = [(metal, point) for text, metal, point in labels if text == port]
        if not own:
            raise LayoutError(f"port {port} has no label on a metal pin or text layer of the top cell")
        shapes, seen = set(), {}
        for metal, point in own:
            pin_shapes, metal_shapes = drawn[metal]
            under = [polygon for polygon in pin_shapes.each() if polygon.inside(point)]
            if not under:
                raise LayoutError(f"label {port} on {metal} at {um(layout, point)} has no {metal} pin shape under it")
            if not any(polygon.inside(point) for polygon in metal_shapes.each()):
                raise LayoutError(f"label {port} on {metal} at {um(layout, point)} has no {metal} under it")
            net = nets.net(metal, point)
            seen.setdefault(net, (metal, point))
            for polygon in under:
                outside = kdb.Region(polygon) - metal_shapes
                if not outside.is_empty():
                    raise LayoutError(f"pin shape of {port} on {metal} reaches past the metal near "
                                      f"{um(layout, outside.bbox().center())}")
                shapes |= {(metal, box) for box in rectangles(kdb.Region(polygon), f"pin shape of {port}")}
        if len(seen) > 1:
            places = ", ".join(f"{metal} {um(layout, point)}" for metal, point in seen.values())
            raise LayoutError(f"labels {port} lie on {len(seen)} nets: {places}")
        order = [name for name, _, _ in ROUTING]
        pins[port] = sorted(shapes, key=lambda item: (order.index(item[0]), item[1].left, item[1].bottom,
                                                     item[1].right, item[1].top))
    return pins


# ---- obstructions -----------------------------------------------------------------------

def obstructions(layout, cell, pins):
    """OBS rectangles of every routing layer drawn, as [(metal name, [Box])].

    A layer is blocked over its bounding box. On a pin's layer the pin and a
    ring of the least space around it are left open, and the metal in that
    ring is blocked again, since it is the pin's own wire.
    """
    result = []
    for name, spec, space in ROUTING:
        metal = region(layout, cell, spec)
        if metal.is_empty():
            continue
        own = kdb.Region([box for shapes in pins.values() for metal_name, box in shapes if metal_name == name])
        blocked = kdb.Region(metal.bbox())
        if not own.is_empty():
            grow = dbu_count(space, layout.dbu)
            blocked = (blocked - own.sized(grow)) + (metal - own)
        result.append((name, rectangles(blocked, f"{name} obstruction")))
    return result


# ---- writing ---------------------------------------------------------------------------

def dbu_count(value, dbu):
    return int(round(value / dbu))


def um(layout, point):
    return f"({number(point.x, layout.dbu)}, {number(point.y, layout.dbu)})"


def number(value, dbu):
    """A coordinate in database units, printed in um to the LEF's 1 nm."""
    count = round(value * dbu * LEF_UNITS)
    sign = "-" if count < 0 else ""
    whole, part = divmod(abs(count), LEF_UNITS)
    return f"{sign}{whole}.{part:03d}"


def rect(box, dbu):
    return "RECT " + " ".join(number(value, dbu) for value in (box.left, box.bottom, box.right, box.top))


# Shapes keep the GDS cell's coordinates and ORIGIN moves the lower left of
# the bounding box to 0 0. The FOREIGN point stays at 0 0, since some readers
# (the sign-off's among them) ignore it.
def lef_text(cell_name, bbox, dbu, pins, table, blocked, command, source):
    lines = [
        f"# Generated by {command}",
        f"# from {source}. Do not edit: run the generator again.",
        "",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        "UNITS",
        f"  DATABASE MICRONS {LEF_UNITS} ;",
        "END UNITS",
        "",
        f"MACRO {cell_name}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {cell_name} ;",
        f"  ORIGIN {number(-bbox.left, dbu)} {number(-bbox.bottom, dbu)} ;",
        f"  SIZE {number(bbox.width(), dbu)} BY {number(bbox.height(), dbu)} ;",
        "  SYMMETRY X Y ;",
    ]
    for pin in table:
        lines += [
            f"  PIN {pin['name']}",
            f"    DIRECTION {DIRECTIONS[pin['direction']]} ;",
            f"    USE {USES[pin['use']]} ;",
            "    PORT",
        ]
        layer = None
        for metal, box in pins[pin["name"]]:
            if metal != layer:
                lines.append(f"      LAYER {metal} ;")
                layer = metal
            lines.append(f"        {rect(box, dbu)} ;")
        lines += ["    END", f"  END {pin['name']}"]
    lines.append("  OBS")
    for metal, boxes in blocked:
        lines.append(f"    LAYER {metal} ;")
        lines += [f"      {rect(box, dbu)} ;" for box in boxes]
    lines += ["  END", f"END {cell_name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def build(gds, cell_name, pins_path, spice, command):
    layout, cell = read_cell(gds, cell_name)
    table = read_ports(spice, pins_path, cell_name)
    bbox = cell.bbox()
    if bbox.empty():
        raise LayoutError(f"cell {cell_name} is empty")
    pins = find_pins(layout, cell, [pin["name"] for pin in table])
    blocked = obstructions(layout, cell, pins)
    return lef_text(cell_name, bbox, layout.dbu, pins, table, blocked, command, gds)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the LEF abstract of a drawn cell")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--pins", required=True, help="pin table (TOML)")
    parser.add_argument("--spice", required=True, help="schematic holding the subcircuit")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    command = (f"{PROGRAM} {args.gds} --cell {args.cell} --pins {args.pins} "
               f"--spice {args.spice} -o {args.output}")

    # A failed run leaves no abstract behind, so a stale one is never judged.
    output = Path(args.output)
    output.unlink(missing_ok=True)
    try:
        text = build(args.gds, args.cell, args.pins, args.spice, command)
    except InputError as error:
        print(f"lef: {error}", file=sys.stderr)
        return 2
    except LayoutError as error:
        print(f"lef: {args.gds}: {error}", file=sys.stderr)
        return 1
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
