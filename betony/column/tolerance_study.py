# =============================================================================
# tolerance_study.py  a bench's runs again at looser solver tolerances
# =============================================================================
"""Runs the decks of `signoff sim` run folders again at other solver
tolerances, one ngspice on one core each, and tabulates the time points, the
CPU seconds and the figures that the deck and the bench's post script print,
with the cheapest set whose figures stay within given bounds of the
reference set everywhere (column design note, Section 5).
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from betony import spice
from betony.spice import SpiceError, subckts

TOLERANCES = ("reltol", "abstol", "chgtol")
METHOD = "method"

# The three tolerances change in every set, the integration method only where
# a set names it; otherwise Gear integration and the rshunt of a deck stay.
# reltol2 and trap are the loose sets of the charge check's drift runs.
SETS = {
    "c2":       {"reltol": "1e-5", "abstol": "1e-15", "chgtol": "1e-18"},
    "chgtol16": {"reltol": "1e-5", "abstol": "1e-15", "chgtol": "1e-16"},
    "abstol12": {"reltol": "1e-5", "abstol": "1e-12", "chgtol": "1e-18"},
    "reltol4":  {"reltol": "1e-4", "abstol": "1e-15", "chgtol": "1e-18"},
    "reltol":   {"reltol": "1e-5"},
    "reltol4kit": {"reltol": "1e-4"},
    "kit":      {},
    "reltol2":  {"reltol": "1e-2"},
    "trap":     {"method": "trap"},
}
REFERENCE = "c2"

DATA_ROWS = re.compile(r"No\. of Data Rows\s*:\s*(\d+)")


@dataclass
class Run:
    label: str           # design or fault
    case: str            # corner, or corner/sample
    tolerance: str       # name in SETS
    points: int
    cpu_s: float
    figures: dict = field(default_factory=dict)
    failed: str = ""     # why the run gave no figures


def retolerance(deck, tolerances):
    """The deck with the tolerances of its .option line replaced by tolerances,
    and its method too where tolerances names one."""
    lines = deck.splitlines(keepends=True)
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() in (".option", ".options") and \
                any(word.split("=")[0].lower() == "reltol" for word in words[1:]):
            replaced = TOLERANCES + ((METHOD,) if METHOD in tolerances else ())
            kept = [word for word in words[1:] if word.split("=")[0].lower() not in replaced]
            given = [f"{name}={tolerances[name]}" for name in replaced if name in tolerances]
            lines[index] = " ".join([words[0]] + given + kept) + "\n"
            return "".join(lines)
    raise SpiceError("no .option line with reltol in the deck")


def substitute(cells, donor):
    """cells with every subcircuit that donor defines replaced by donor's,
    which must exist in cells with the same ports (an extracted cell for its
    schematic, to time a bench on a partly extracted netlist)."""
    given, taken = subckts(cells), subckts(donor)
    if not taken:
        raise SpiceError("the donor netlist defines no subcircuit")
    for name, (ports, text) in taken.items():
        if name not in given:
            raise SpiceError(f"subcircuit {name} of the donor is not in the netlist")
        if [port.lower() for port in ports] != [port.lower() for port in given[name][0]]:
            raise SpiceError(f"subcircuit {name}: the donor's ports differ")
        cells = cells.replace(given[name][1], text.rstrip("\n") + "\n")
    return cells


def data_rows(log):
    """The time points of the longest analysis in an ngspice log, the transient
    even where operating points follow it."""
    found = DATA_ROWS.findall(log)
    if not found:
        raise SpiceError("no 'No. of Data Rows' line in the ngspice log")
    return max(int(rows) for rows in found)


def cases(root):
    """Every run folder under root (a folder holding run.sp), by its path below root."""
    root = Path(root)
    found = {str(path.parent.relative_to(root)): path.parent for path in sorted(root.rglob("run.sp"))}
    if not found:
        raise SpiceError(f"{root}: no run folder with a run.sp")
    return found


def run_case(source, target, tolerances, spiceinit, post, donors=()):
    """Simulates one copied run folder at tolerances, with the subcircuits of
    the donor netlists in place of its own; its points, CPU seconds and figures."""
    target = Path(target)
    if target.exists():
        shutil.rmtree(target)
    target.mkdir(parents=True)
    cells = (Path(source) / "cells.spice").read_text()
    for donor in donors:
        cells = substitute(cells, donor)
    (target / "cells.spice").write_text(cells)
    shutil.copy(spiceinit, target / ".spiceinit")
    (target / "run.sp").write_text(retolerance((Path(source) / "run.sp").read_text(), tolerances))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(target / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=target, stdout=log, stderr=subprocess.STDOUT,
                                   env=environment)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    output = (target / "run.log").read_text()
    if process.returncode != 0 or spice.FAILED.search(output):
        raise SpiceError(f"ngspice failed in {target}")
    result = subprocess.run(post + [str(target)], capture_output=True, text=True)
    if result.returncode != 0:
        raise SpiceError(f"the post script failed in {target}: {result.stderr.strip()}")
    printed = spice.values(result.stdout)
    if not printed:
        raise SpiceError(f"the post script printed no figure in {target}")
    # the deck's own printed figures, then the post script's
    figures = spice.values(output)
    figures.update(printed)
    return data_rows(output), usage.ru_utime + usage.ru_stime, figures


def cheapest(runs, bounds, reference=REFERENCE):
    """The set of least CPU seconds whose figures lie within bounds of the
    reference's in every case, with its CPU seconds; the reference if none is cheaper."""
    base = {(run.label, run.case): run for run in runs if run.tolerance == reference}
    if not base:
        raise SpiceError(f"no run at the reference set {reference}")
    totals, eligible = {}, {}
    for run in runs:
        totals[run.tolerance] = totals.get(run.tolerance, 0.0) + run.cpu_s
        eligible.setdefault(run.tolerance, set())
        ref = base.get((run.label, run.case))
        if ref is None:
            raise SpiceError(f"{run.label} {run.case} has no run at the reference set")
        if ref.failed:
            raise SpiceError(f"{run.label} {run.case}: the reference run failed ({ref.failed})")
        if run.failed:
            continue
        for name, bound in bounds.items():
            if name not in run.figures or name not in ref.figures:
                raise SpiceError(f"{run.label} {run.case} {run.tolerance}: no figure {name}")
            if abs(run.figures[name] - ref.figures[name]) > bound:
                break
        else:
            eligible[run.tolerance].add((run.label, run.case))
    passing = [name for name in totals if eligible[name] == set(base)]
    best = min(passing, key=lambda name: totals[name])
    return best, totals[best]


def table(runs, names):
    """Markdown rows of every run, by case and set."""
    header = "| Runs | Case | Set | Time points | CPU s | " + " | ".join(names) + " |"
    lines = [header, "|" + "---|" * (5 + len(names))]
    for run in sorted(runs, key=lambda run: (run.label, run.case, list(SETS).index(run.tolerance))):
        values = " | ".join(f"{run.figures[name]:.6g}" if name in run.figures else "failed" for name in names)
        lines.append(f"| {run.label} | {run.case} | {run.tolerance} | {run.points} | {run.cpu_s:.1f} | {values} |")
    return "\n".join(lines) + "\n"


def parse_pairs(texts, what, convert=str):
    pairs = {}
    for text in texts:
        name, equals, value = text.partition("=")
        if not equals or not name or not value:
            raise SpiceError(f"{what} '{text}' is not NAME=VALUE")
        pairs[name] = convert(value)
    return pairs


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", action="append", required=True, help="LABEL=FOLDER of run folders, repeated")
    parser.add_argument("--spiceinit", required=True, help="the .spiceinit of the signoff run")
    parser.add_argument("--post", required=True, help="the bench's post command, given the folder last")
    parser.add_argument("--sets", default=",".join(SETS), help="tolerance sets, from " + ", ".join(SETS))
    parser.add_argument("--bound", action="append", default=[], help="FIGURE=LARGEST difference from the reference")
    parser.add_argument("--cells", action="append", default=[],
                        help="a netlist whose subcircuits replace those of the runs, repeated")
    parser.add_argument("--out", required=True, help="folder for the copies")
    parser.add_argument("-j", type=int, default=1, help="runs at once")
    args = parser.parse_args(argv)
    try:
        sources = parse_pairs(args.runs, "--runs")
        bounds = parse_pairs(args.bound, "--bound", float)
        names = args.sets.split(",")
        unknown = set(names) - set(SETS)
        if unknown:
            raise SpiceError(f"unknown tolerance sets {sorted(unknown)}")
        donors = [Path(path).read_text() for path in args.cells]
        jobs = [(label, case, name, folder) for label, root in sources.items()
                for case, folder in cases(root).items() for name in names]

        def work(job):
            label, case, name, folder = job
            target = Path(args.out) / label / name / case
            try:
                points, cpu, figures = run_case(folder, target, SETS[name], args.spiceinit, args.post.split(),
                                                donors)
            except SpiceError as error:
                return Run(label, case, name, 0, 0.0, {}, str(error))
            return Run(label, case, name, points, cpu, figures)

        with ThreadPoolExecutor(max_workers=max(1, args.j)) as pool:
            runs = list(pool.map(work, jobs))
        shown = sorted({name for run in runs for name in run.figures})
        print(table(runs, shown), end="")
        for run in runs:
            if run.failed:
                print(f"failed: {run.label} {run.case} {run.tolerance}: {run.failed}")
        if bounds:
            best, cpu = cheapest(runs, bounds)
            print(f"\ncheapest set within {args.bound}: {best} ({cpu:.0f} CPU s)")
    except (SpiceError, OSError) as error:
        print(f"tolerance_study: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
