# =============================================================================
# model_bench.py  model bench with the card of the run's corner
# =============================================================================
"""Runs the model bench on the netlist of one sign-off run, with the model
card of that run's corner, and prints the model's errors.
"""
import argparse
import os
import re
import sys
from pathlib import Path

from betony import spice
from betony.schematic import ROOT
from betony.spice import SpiceError
from betony.views import model_check

CARDS = ROOT / "models"

# bench parameters, unless the run sets them
DEFAULTS = {"cx": "2p", "ibias": "1u"}
PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=", re.IGNORECASE | re.MULTILINE)


def card_path(corner, folder=CARDS):
    path = Path(folder) / f"ddcc_{corner}.inc"
    if not path.is_file():
        raise SpiceError(f"no model card for corner {corner!r} ({path})")
    return path


def compose(header, netlist, card, body):
    """The deck of one run: the run's header, the defaults it leaves out, netlist, card and bench."""
    given = {name.lower() for name in PARAMETER.findall(header)}
    defaults = "".join(f".param {name}={value}\n" for name, value in DEFAULTS.items() if name not in given)
    return f"{header.rstrip()}\n{defaults}.include {netlist}\n.include {card}\n{body}"


def simulate(deck, folder):
    # The sign-off run's own .spiceinit loads the kit and the model, and its
    # bench time-out bounds the run.
    folder = Path(folder)
    result = spice.ngspice(deck, folder, timeout=None, spiceinit=False)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if spice.failed(result):
        raise SpiceError(f"ngspice failed on {folder / 'run.sp'} (see ngspice.log)")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck", help="the model bench, benches/ddcc/model.sp")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--cards", default=str(CARDS), help="folder of the cards ddcc_CORNER.inc")
    parser.add_argument("--table", action="store_true", help="print both sides as a table")
    args = parser.parse_args(argv)
    missing = [name for name in ("corner", "folder", "header", "netlist") if not getattr(args, name)]
    if missing:
        print(f"model_bench: no {', '.join(missing)} given and no SIGNOFF_ variable for it", file=sys.stderr)
        return 2
    try:
        card = card_path(args.corner, args.cards)
        header = Path(args.header).read_text()
        deck = compose(header, Path(args.netlist).resolve(), card.resolve(), spice.bench_body(args.deck))
        simulate(deck, args.folder)
        print("\n".join(model_check.report(args.folder, args.table)))
    except (SpiceError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
