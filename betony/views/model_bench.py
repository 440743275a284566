# =============================================================================
# model_bench.py  model bench with the card of the run's corner
# =============================================================================
"""Runs the model bench on the netlist of one sign-off run, with the model
card of that run's corner, and prints the model's errors.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from betony import spice
from betony.schematic import ROOT
from betony.spice import SpiceError
from betony.views import model_check, model_data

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
    folder = Path(folder)
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env=environment)
    output = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(output)
    if result.returncode != 0 or spice.FAILED.search(output):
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
        tables = model_data.read_folder(args.folder)
        transistor, model = model_data.side(tables, "t"), model_data.side(tables, "m")
        if args.table:
            print(model_check.table(transistor, model))
        for name, value in model_check.errors(transistor, model):
            print(f"{name} = {value:.6g}")
    except (SpiceError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
