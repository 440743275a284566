# =============================================================================
# schematic.py  renders the DDCC schematic from its sizing file
# =============================================================================
import argparse
import sys
from pathlib import Path

from betony import schematic
from betony.primitives.common import ParameterError

TEMPLATE = Path(__file__).with_name("ddcc.spice.j2")
PORTS = "y1 y2 y3 x z ibias vdd vss"


def read_sizing(path):
    return schematic.read_sizing(path)


def groups(sizing):
    return schematic.groups(sizing, schematic.template_devices(TEMPLATE), "DDCC")


def render(path):
    return schematic.render(TEMPLATE, groups=groups(read_sizing(path)), source=schematic.source_name(path))


def main(argv=None):
    parser = argparse.ArgumentParser(description="render the DDCC schematic")
    parser.add_argument("sizing")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        text = render(args.sizing)
    except ParameterError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
