# =============================================================================
# cases.py  small rule-check layouts drawn from their descriptions
# =============================================================================
"""Draws the layouts described in tests/cases/rules/ into GDS.

A case holds boxes as [layer, left, bottom, right, top] in um, with the
kit's layer names, and the findings that the own checks must report.
"""

import argparse
import sys
import tomllib
from pathlib import Path

import klayout.db as kdb

from betony import tech
from betony.checks.layout import CheckError, drawing_layers

KEYS = {"name", "about", "boxes", "expect"}
EXPECT_KEYS = {"rule", "layer", "figure", "at", "passed"}


def read_cases(path):
    try:
        with open(path, "rb") as handle:
            cases = tomllib.load(handle).get("case")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"{path}: not a readable case file ({error})") from error
    if not cases:
        raise CheckError(f"{path}: no [[case]] entry")
    for case in cases:
        name = case.get("name", "?")
        if set(case) != KEYS:
            raise CheckError(f"{path}: case {name} has keys {sorted(case)}, expected {sorted(KEYS)}")
        for box in case["boxes"]:
            if len(box) != 5 or not isinstance(box[0], str):
                raise CheckError(f"{path}: case {name} has a box {box} that is not [layer, l, b, r, t]")
            if not all(tech.on_grid(value) for value in box[1:]):
                raise CheckError(f"{path}: case {name} has a box {box} off the {tech.GRID} um grid")
        for expect in case["expect"]:
            if not {"rule", "passed"} <= set(expect) <= EXPECT_KEYS:
                raise CheckError(f"{path}: case {name} has a finding {expect} without rule and passed")
    return cases


def draw_case(case, layers=None):
    """One top cell named after the case, on a new layout, with layers by name from the kit's table."""
    names = sorted({box[0] for box in case["boxes"]})
    layers = layers or drawing_layers(names)
    missing = [name for name in names if name not in layers]
    if missing:
        raise CheckError(f"case {case['name']}: no drawing layer for {', '.join(missing)}")
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell(case["name"])
    for name, *corners in case["boxes"]:
        box = kdb.DBox(*corners).to_itype(layout.dbu)
        cell.shapes(layout.layer(*layers[name])).insert(box)
    return layout


def configuration(names, gds):
    """A throw-away sign-off configuration that runs the kit's deck on the drawn cases."""
    cells = ", ".join(f'"{name}"' for name in names)
    return ('kind = "analog"\n'
            f'kit = "{tech.KIT}"\n\n'
            "[library]\n"
            f"cells = [{cells}]\n"
            f'layout = "{gds.as_posix()}/{{cell}}.gds"\n'
            'schematic = ""\n')


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the rule-check cases into GDS.")
    parser.add_argument("files", nargs="+", type=Path, help="case TOML files")
    parser.add_argument("--gds", type=Path, required=True, help="folder for the GDS files")
    parser.add_argument("--config", type=Path, help="also write a sign-off configuration of the cases here")
    args = parser.parse_args(argv)
    args.gds.mkdir(parents=True, exist_ok=True)
    names = []
    try:
        cases = [case for path in args.files for case in read_cases(path)]
        layers = drawing_layers(sorted({box[0] for case in cases for box in case["boxes"]}))
        for case in cases:
            draw_case(case, layers).write(str(args.gds / f"{case['name']}.gds"))
            names.append(case["name"])
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if args.config:
        args.config.write_text(configuration(names, args.gds))
    print(f"drew {len(names)} cases into {args.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
