# =============================================================================
# table1.py  width sweeps of the DDCC beside the paper's Table 1
# =============================================================================
"""Sweeps the widths of one device group at a time around the design point,
at tt on the schematic, and gives the direction of every figure beside the
directions of Table 1 of Noise Minimization in CMOS Current Mode Circuits
That Employ Differential Input Stage (Section IV).
"""
import argparse
import re
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from betony import spice
from betony.schematic import ROOT

PAPER = ROOT / "tests" / "fixtures" / "noise" / "table1.toml"
BENCHES = ROOT / "benches" / "ddcc"

# MP is a unit of the mirror input and moves with M7 and M8, so that the
# mirror keeps its ratio.
GROUPS = {"M1-M4": ("M1", "M2", "M3", "M4"), "M7, M8": ("M7", "MP", "M8"), "M9": ("M9",), "M10": ("M10",)}
FACTORS = (0.5, 0.707, 1.0, 1.414, 2.0)

# figure: bench, printed name, unit
FIGURES = {
    "v_noise": ("noise", "vn_y1_nv", "nV/sqrt(Hz)"),
    "i_noise": ("noise", "in_x_pa", "pA/sqrt(Hz)"),
    "bw_x":    ("ac", "bw_x_mhz", "MHz"),
    "bw_z":    ("bw_z", "bw_z_mhz", "MHz"),
    "alpha":   ("dc", "alpha", ""),
    "rx":      ("dc", "rx_kohm", "kOhm"),
    "rz":      ("rz", "rz_mohm", "MOhm"),
}
TITLES = {"v_noise": "V-noise", "i_noise": "I-noise", "bw_x": "BW of X", "bw_z": "BW of Z", "alpha": "alpha",
          "rx": "RX", "rz": "RZ"}
DIRECTIONS = ("up", "down", "none")
ARROWS = {"up": "↑", "down": "↓", "none": "–", "rise, fall": "↑↓", "fall, rise": "↓↑"}

FLAT = 0.05     # whole-sweep change, of the design value, below which a figure reads flat
STEP = 0.02     # step between neighbouring widths, of the design value, that counts as a move


class StudyError(spice.SpiceError):
    pass


# ---- netlist and runs -------------------------------------------------------------

def scaled(schematic, devices, factor):
    """The schematic with the finger width of every named device multiplied by factor."""
    pattern = re.compile(rf"^X({'|'.join(devices)})_\d+ ")
    lines, found = [], set()
    for line in schematic.splitlines():
        match = pattern.match(line)
        if match:
            found.add(match.group(1))
            line = spice.scale_width(line, factor)
        lines.append(line)
    missing = set(devices) - found
    if missing:
        raise StudyError(f"the schematic has no device {sorted(missing)[0]}")
    return "\n".join(lines) + "\n"


def measure(cells, folder):
    """Every figure of the study on one schematic, each from its own bench."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    printed = {}
    for bench in sorted({bench for bench, _, _ in FIGURES.values()}):
        deck = spice.bench_deck(BENCHES / f"{bench}.sp", Path(cells).resolve())
        printed[bench] = spice.figures(spice.run(deck, folder, f"{bench}.sp"))
    figures = {}
    for figure, (bench, name, _) in FIGURES.items():
        values = printed[bench].get(name)
        if not values:
            raise StudyError(f"the {bench} bench printed no {name} in {folder}")
        # alpha is the mean of the bench's six currents
        figures[figure] = sum(values) / len(values)
    return figures


def measure_point(job):
    schematic, devices, factor, folder = job
    cells = Path(folder) / "ddcc.spice"
    Path(folder).mkdir(parents=True, exist_ok=True)
    cells.write_text(scaled(schematic, devices, factor) if devices else schematic)
    return measure(cells, folder)


def sweep(schematic_path, groups, factors, folder, jobs=1):
    """Figures at every factor of every group, the design point run once."""
    schematic = Path(schematic_path).read_text()
    if 1.0 not in factors:
        raise StudyError("the factors must hold the design point 1.0")
    points = [("design", (), 1.0)] + [(group, GROUPS[group], factor) for group in groups for factor in factors
                                      if factor != 1.0]
    work = [(schematic, devices, factor,
             Path(folder) / f"{re.sub(r'[^a-z0-9]+', '_', group.lower())}_{factor:g}")
            for group, devices, factor in points]
    if jobs > 1:
        with ProcessPoolExecutor(max_workers=jobs) as pool:
            results = list(pool.map(measure_point, work))
    else:
        results = [measure_point(job) for job in work]
    design = results[0]
    table = {}
    for (group, _, factor), figures in zip(points[1:], results[1:]):
        table.setdefault(group, {1.0: design})[factor] = figures
    return {group: dict(sorted(table[group].items())) for group in groups}


# ---- directions ---------------------------------------------------------------------

def direction(values, design, width="up"):
    """Direction of a figure as the width moves as given: up, down, none, or a turn."""
    if width not in ("up", "down"):
        raise StudyError(f"unknown width direction '{width}'")
    if len(values) < 2 or not design:
        raise StudyError("a direction needs two widths and a non-zero design value")
    ordered = list(values) if width == "up" else list(reversed(values))
    steps = [(after - before) / abs(design) for before, after in zip(ordered, ordered[1:])]
    rises = any(step > STEP for step in steps)
    falls = any(step < -STEP for step in steps)
    if rises and falls:
        first = next(step for step in steps if abs(step) > STEP)
        return "rise, fall" if first > 0 else "fall, rise"
    change = (ordered[-1] - ordered[0]) / abs(design)
    if abs(change) < FLAT:
        return "none"
    return "up" if change > 0 else "down"


def read_paper(path=PAPER):
    try:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle).get("row", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"{path}: Table 1 not readable ({error})") from error
    if not rows:
        raise StudyError(f"{path}: no row")
    for row in rows:
        missing = {"group", "width", *FIGURES} - set(row)
        if missing:
            raise StudyError(f"{path}: row {row.get('group')} without {sorted(missing)}")
        if row["group"] not in GROUPS:
            raise StudyError(f"{path}: unknown group {row['group']}")
        bad = [key for key in FIGURES if row[key] not in DIRECTIONS] + (
            [] if row["width"] in ("up", "down") else ["width"])
        if bad:
            raise StudyError(f"{path}: row {row['group']} has no direction for {bad}")
    return {row["group"]: row for row in rows}


def compare(paper, table):
    """Our direction of every figure beside the paper's, and a finding for each that differs."""
    rows, findings = [], []
    for group, by_factor in table.items():
        if group not in paper:
            raise StudyError(f"Table 1 has no row for {group}")
        row = paper[group]
        factors = list(by_factor)
        ours = {}
        for figure in FIGURES:
            values = [by_factor[factor][figure] for factor in factors]
            ours[figure] = direction(values, by_factor[1.0][figure], row["width"])
            if ours[figure] != row[figure]:
                unit = FIGURES[figure][2]
                figures = ", ".join(f"{value:.4g} at {factor:g}x" for factor, value in zip(factors, values))
                findings.append(f"W {group} {ARROWS[row['width']]}: {TITLES[figure]} reads {ARROWS[ours[figure]]} "
                                f"where the paper has {ARROWS[row[figure]]} ({figures}{' ' + unit if unit else ''})")
        rows.append((group, row, ours))
    return rows, findings


# ---- report ----------------------------------------------------------------------------

def markdown(table, rows, findings):
    lines = ["Each cell gives the paper's direction and then the one measured here, as the widths move as the "
             "row says.", "",
             "| Widths | " + " | ".join(TITLES[figure] for figure in FIGURES) + " |",
             "|---|" + "---|" * len(FIGURES)]
    for group, row, ours in rows:
        cells = [f"{ARROWS[row[figure]]} / {ARROWS[ours[figure]]}" for figure in FIGURES]
        lines.append(f"| W {group} {ARROWS[row['width']]} | " + " | ".join(cells) + " |")
    for group, by_factor in table.items():
        lines += ["", f"Figures of the {group} sweep, the widths as a multiple of the design's.", "",
                  "| Factor | " + " | ".join(f"{TITLES[figure]}{' (' + FIGURES[figure][2] + ')' if FIGURES[figure][2] else ''}"
                                            for figure in FIGURES) + " |",
                  "|---|" + "---|" * len(FIGURES)]
        for factor, figures in by_factor.items():
            lines.append(f"| {factor:g} | " + " | ".join(f"{figures[figure]:.4g}" for figure in FIGURES) + " |")
    lines += ["", f"Findings: {len(findings)} directions differ from the paper.", ""]
    lines += [f"- {finding}" for finding in findings]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="width sweeps of the DDCC beside the paper's Table 1")
    parser.add_argument("schematic", nargs="?", default="cells/ddcc.spice")
    parser.add_argument("--group", action="append", choices=sorted(GROUPS))
    parser.add_argument("--factor", action="append", type=float)
    parser.add_argument("--folder", default="build/table1", help="run folder, one below it for each width")
    parser.add_argument("--paper", default=str(PAPER))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        paper = read_paper(args.paper)
        groups = args.group or list(GROUPS)
        table = sweep(args.schematic, groups, tuple(sorted(args.factor or FACTORS)), args.folder, args.jobs)
        rows, findings = compare(paper, table)
    except (spice.SpiceError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(markdown(table, rows, findings))
    return 0


if __name__ == "__main__":
    sys.exit(main())
