# =============================================================================
# schematic.py  renders the bitcell and column from their sizing file
# =============================================================================
import argparse
import re
import sys
from pathlib import Path

from betony import schematic
from betony.primitives.common import ParameterError

HERE = Path(__file__).parent
BITCELL = HERE / "bitcell.spice.j2"
COLUMN = HERE / "cim_column.spice.j2"
READOUT = HERE / "cim_readout.spice.j2"
BITCELL_PORTS = "wl bl blb in cl vdd vss"
COLUMN_KEYS = {"rows"}
READOUT_KEYS = {"replica_ports", "group"}


def read_sizing(path):
    sizing = schematic.read_sizing(path, tables=("column", "readout"))
    count_table(sizing, path, "column", COLUMN_KEYS, "rows")
    count_table(sizing, path, "readout", READOUT_KEYS, "replica_ports")
    return sizing


def count_table(sizing, path, name, keys, count):
    """Checks that table name holds exactly keys, with count a whole number of at least 1."""
    table = sizing.get(name)
    if not isinstance(table, dict):
        raise ParameterError(f"{path}: no [{name}] table")
    if set(table) != keys:
        raise ParameterError(f"{path}: [{name}] must hold exactly {sorted(keys)}, has {sorted(table)}")
    value = table[count]
    if not isinstance(value, int) or isinstance(value, bool) or value < 1:
        raise ParameterError(f"{path}: {count} must be a whole number, at least 1, got {value!r}")


def groups(sizing):
    return schematic.groups(sizing, schematic.template_devices(BITCELL), "bitcell")


def column_ports(rows, line="in[{}]"):
    """Word lines, the bitline pair, input lines, the column line and the supplies, in that order.

    line names the input line of a row, so that the read-out can join its own nets.
    """
    words = " ".join(f"wl[{row}]" for row in range(rows))
    inputs = " ".join(line.format(row) for row in range(rows))
    return f"{words} bl blb {inputs} cl vdd vss"


def readout_groups(sizing):
    """The periphery's groups, split into those repeated in every row and those placed once."""
    template = READOUT.read_text()
    per_row = set(re.findall(r'"(\w+)":\s*"[^"]*#', template))
    result = schematic.groups(sizing["readout"], schematic.template_devices(READOUT), "read-out")
    rows = [group for group in result if {device["name"] for device in group["devices"]} <= per_row]
    once = [group for group in result if not {device["name"] for device in group["devices"]} & per_row]
    if len(rows) + len(once) != len(result):
        raise ParameterError("a read-out group mixes devices of the rows with devices placed once")
    return rows, once


def readout_ports(rows):
    """Supplies, references, controls, the input bits, the word lines, the bitline pair and z."""
    inputs = " ".join(f"bit[{row}]" for row in range(rows))
    words = " ".join(f"wl[{row}]" for row in range(rows))
    return f"vdd vss vref vrst rst iu ibias {inputs} {words} bl blb z"


def render_bitcell(path):
    return schematic.render(BITCELL, groups=groups(read_sizing(path)), source=schematic.source_name(path))


def render_column(path):
    sizing = read_sizing(path)
    groups(sizing)
    rows = sizing["column"]["rows"]
    return schematic.render(COLUMN, rows=rows, ports=column_ports(rows), source=schematic.source_name(path))


def render_readout(path):
    sizing = read_sizing(path)
    rows = sizing["column"]["rows"]
    sized = {device["name"]: dict(group, fingers=device["fingers"])
             for group in groups(sizing) for device in group["devices"]}
    replica = {"input": sized["MRI"], "select": sized["MRQ"]}
    row_groups, shared_groups = readout_groups(sizing)
    return schematic.render(READOUT, rows=rows, ports=readout_ports(rows), column_nets=column_ports(rows, "line{}"),
                            row_groups=row_groups, shared_groups=shared_groups, replica=replica,
                            replica_ports=sizing["readout"]["replica_ports"], source=schematic.source_name(path))


def main(argv=None):
    parser = argparse.ArgumentParser(description="render the bitcell, column and read-out schematics")
    parser.add_argument("sizing")
    parser.add_argument("--bitcell", required=True)
    parser.add_argument("--column", required=True)
    parser.add_argument("--readout", required=True)
    args = parser.parse_args(argv)
    try:
        texts = {args.bitcell: render_bitcell(args.sizing), args.column: render_column(args.sizing),
                 args.readout: render_readout(args.sizing)}
    except ParameterError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for path, text in texts.items():
        Path(path).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
