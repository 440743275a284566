# =============================================================================
# schematic.py  renders the bitcell and column from their sizing file
# =============================================================================
import argparse
import sys
from pathlib import Path

from betony import schematic
from betony.primitives.common import ParameterError

HERE = Path(__file__).parent
BITCELL = HERE / "bitcell.spice.j2"
COLUMN = HERE / "cim_column.spice.j2"
BITCELL_PORTS = "wl bl blb in cl vdd vss"
COLUMN_KEYS = {"rows"}


def read_sizing(path):
    sizing = schematic.read_sizing(path, tables=("column",))
    column = sizing.get("column")
    if not isinstance(column, dict):
        raise ParameterError(f"{path}: no [column] table")
    if set(column) != COLUMN_KEYS:
        raise ParameterError(f"{path}: [column] must hold exactly {sorted(COLUMN_KEYS)}, has {sorted(column)}")
    rows = column["rows"]
    if not isinstance(rows, int) or isinstance(rows, bool) or rows < 1:
        raise ParameterError(f"{path}: rows must be a whole number, at least 1, got {rows!r}")
    return sizing


def groups(sizing):
    return schematic.groups(sizing, schematic.template_devices(BITCELL), "bitcell")


def column_ports(rows):
    """Word lines, the bitline pair, input lines, the column line and the supplies, in that order."""
    words = " ".join(f"wl[{row}]" for row in range(rows))
    inputs = " ".join(f"in[{row}]" for row in range(rows))
    return f"{words} bl blb {inputs} cl vdd vss"


def render_bitcell(path):
    return schematic.render(BITCELL, groups=groups(read_sizing(path)), source=schematic.source_name(path))


def render_column(path):
    sizing = read_sizing(path)
    groups(sizing)
    rows = sizing["column"]["rows"]
    return schematic.render(COLUMN, rows=rows, ports=column_ports(rows), source=schematic.source_name(path))


def main(argv=None):
    parser = argparse.ArgumentParser(description="render the bitcell and column schematics")
    parser.add_argument("sizing")
    parser.add_argument("--bitcell", required=True)
    parser.add_argument("--column", required=True)
    args = parser.parse_args(argv)
    try:
        texts = {args.bitcell: render_bitcell(args.sizing), args.column: render_column(args.sizing)}
    except ParameterError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for path, text in texts.items():
        Path(path).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
