# =============================================================================
# ring.py  guard ring closure and gate enclosure check
# =============================================================================
"""Checks that every gate of each top cell lies inside a closed guard ring.

A gate under pSD is p-channel and must lie in the hole of a closed N-well
ring. Any other gate is n-channel and must lie in the hole of a closed P-tap
ring. The channel type is taken from pSD, because nSD is derived as NOT pSD
and the N-well ring draws NWell over its whole inside.

The exit status is 1 when a cell fails and 2 when a file cannot be checked.
"""

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from betony import tech
from betony.checks.layout import flat, measured_files, pieces, read_layout, um

RINGS = {"nmos": "ptap", "pmos": "nwell"}


# ---- geometry -------------------------------------------------------------------

def tie_diffusion(layout, cell):
    activ = flat(layout, cell, tech.ACTIV)
    implant = flat(layout, cell, tech.PSD)
    well = flat(layout, cell, tech.NWELL)
    return {
        "ptap": pieces((activ & implant) - well),
        "nwell": pieces((activ & well) - implant),
    }


def gates_by_type(layout, cell):
    gates = pieces(flat(layout, cell, tech.ACTIV) & flat(layout, cell, tech.GATPOLY))
    implant = flat(layout, cell, tech.PSD)
    return {"nmos": gates.not_inside(implant), "pmos": gates.inside(implant)}


# ---- one cell -------------------------------------------------------------------

def closed_text(counts):
    parts = [f"{count} {tie} rings" if count > 1 else f"{tie} ring"
             for tie, count in counts.items() if count]
    return " and ".join(parts) + " closed"


def check_cell(layout, cell):
    """Returns (passed, text) for one top cell, flattened."""
    ties = tie_diffusion(layout, cell)
    closed = {tie: [p for p in region.each() if p.holes()] for tie, region in ties.items()}
    opened = {tie: [p for p in region.each() if not p.holes()] for tie, region in ties.items()}
    counts = {tie: len(found) for tie, found in closed.items()}
    gates = gates_by_type(layout, cell)
    total = sum(region.count() for region in gates.values())

    # cells without gates
    if total == 0:
        if any(counts.values()):
            return True, f"{closed_text(counts)}, no gates"
        broken = [tie for tie, found in opened.items() if found]
        if broken:
            return False, f"{' and '.join(broken)} ring open, no gates"
        return False, "no closed ring and no gates"

    # gates against the holes of their own ring type
    faults = []
    for kind, tie in RINGS.items():
        kind_gates = gates[kind]
        if kind_gates.is_empty():
            continue
        holes = kdb.Region(closed[tie]).holes()
        outside = list(kind_gates.not_inside(holes).each())
        if not outside:
            continue
        tally = f"{len(outside)} of {kind_gates.count()} {kind} gates outside"
        around = [gate for gate in outside
                  if any(gate.bbox().inside(piece.bbox()) for piece in opened[tie])]
        if around:
            where = um(layout, around[0].bbox().center())
            faults.append(f"{tie} ring open around {kind} gate at {where} um, {tally}")
        elif not closed[tie]:
            faults.append(f"no closed {tie} ring, {tally}")
        else:
            where = um(layout, outside[0].bbox().center())
            faults.append(f"{kind} gate at {where} um outside every closed {tie} ring, {tally}")
    if faults:
        return False, "; ".join(faults)
    return True, f"{closed_text(counts)}, {total} of {total} gates inside"


# ---- files ----------------------------------------------------------------------

def check_file(path):
    """Returns (name, passed, text) for every top cell of one GDS."""
    layout = read_layout(path)
    results = []
    for cell in layout.top_cells():
        passed, text = check_cell(layout, cell)
        results.append((cell.name, passed, text))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that guard rings are closed and enclose every gate.")
    parser.add_argument("files", nargs="*", type=Path, help="GDS files")
    args = parser.parse_args(argv)
    if not args.files:
        print("error: no GDS file given", file=sys.stderr)
        return 2

    status = 0
    for results in measured_files(args.files, check_file):
        if results is None:
            status = 2
            continue
        for name, passed, text in results:
            print(f"{name}  {'pass' if passed else 'FAIL'}  {text}")
            if not passed and status == 0:
                status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
