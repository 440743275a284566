# =============================================================================
# datasheet.py  DDCC datasheet from the sign-off runs
# =============================================================================
"""Two steps. collect copies what the datasheet needs from the run folders
into one small folder (tests/fixtures/datasheet), and render writes the
datasheet and its plots from that folder and the configurations, so that a
test can render the committed datasheet again.
"""
import argparse
import csv
import json
import math
import re
import shutil
import statistics
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from betony.views.pins import PinError, load_toml, read_pins, subckt_ports

HEADER = ["row", "where", "value", "unit", "netlist"]
SAMPLE = re.compile(r"^(\S+)_sample_(\d+)$")
PRINTED = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
STRETCH_NOTE = re.compile(r"^stretch row (\S+), (met|missed):")
LEF_SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.M)

# ---- what collect copies ------------------------------------------------------

RUN_FILES = {
    "extracted": ("spec/values.csv", "extracted.csv"),
    "schematic": ("spec/values.csv", "schematic.csv"),
    "crossings": ("spec/values.csv", "crossings.csv"),
}
REPORTS = {"extracted": "report.json", "crossings": "crossings_report.json"}
SAMPLED_BENCH, SAMPLED_FIGURE = "track", "err_mv"
RESPONSE_BENCH, RESPONSE_FILE = "ac", "response.dat"
RESPONSE_CORNERS = ("tt", "ss_hot")
NETLISTS = {"extracted": "layout", "schematic": "schematic", "crossings": "layout"}

# ---- plots ----------------------------------------------------------------------

PLOT_CORNERS = ("noise_y1", "bw_x")
PLOT_SAMPLED = "tracking"
PLOT_SIZE = (6.4, 3.2)
HISTOGRAM_BINS = 66
SMALL = 0.01        # a figure under this fraction of its bound is left out of the rerun difference


class DatasheetError(ValueError):
    pass


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    about: str
    stretch: bool
    corners: tuple
    at: bool
    samples: int


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    params: tuple


# ---- reading ----------------------------------------------------------------------

def number(text, where):
    try:
        value = float(text)
    except ValueError as error:
        raise DatasheetError(f"{where}: '{text}' is not a number") from error
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: '{text}' is not a finite number")
    return value


def read_csv(path, header):
    """(place, record) of every line after the header, each with as many fields."""
    try:
        records = list(csv.reader(Path(path).read_text().splitlines()))
    except FileNotFoundError as error:
        raise DatasheetError(f"{path}: no such file") from error
    if not records or records[0] != header:
        raise DatasheetError(f"{path}: the first line is not {','.join(header)}")
    lines = []
    for number_, record in enumerate(records[1:], start=2):
        where = f"{path}, line {number_}"
        if len(record) != len(header):
            raise DatasheetError(f"{where}: {len(record)} fields, expected {len(header)}")
        lines.append((where, record))
    return lines


def read_values(path, netlist):
    """Every line of a values.csv that signoff wrote, all of one netlist."""
    values = []
    for where, (row, place, value, unit, found) in read_csv(path, HEADER):
        if found != netlist:
            raise DatasheetError(f"{where}: netlist '{found}', expected '{netlist}'")
        if not row or not place:
            raise DatasheetError(f"{where}: no row or no place")
        values.append(Value(row, place, number(value, where), unit))
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def read_toml(path):
    return load_toml(path, DatasheetError)


def read_config(path, root="."):
    """Rows, corners and bench names of a configuration, its includes first."""
    table = read_toml(path)
    rows, corners, benches = [], [], []
    include = table.get("include")
    if include:
        rows, corners, benches = read_config(Path(root) / include, root)
    for spec in table.get("spec", []):
        try:
            rows.append(Row(spec["name"], spec["figure"], spec.get("min"), spec.get("max"), spec.get("unit", ""),
                            spec.get("about", ""), bool(spec.get("stretch", False)),
                            tuple(spec.get("corners", ())), "at" in spec, int(spec.get("samples", 0))))
        except KeyError as error:
            raise DatasheetError(f"{path}: a spec row without {error}") from error
        if spec.get("min") is None and spec.get("max") is None:
            raise DatasheetError(f"{path}: row {spec['name']} has no bound")
    for corner in table.get("corner", []):
        try:
            corners.append(Corner(corner["name"], corner["process"], float(corner["vdd"]), float(corner["temp"]),
                                  corner.get("res", "typ"), corner.get("cap", "typ"),
                                  tuple(sorted(corner.get("params", {}).items()))))
        except KeyError as error:
            raise DatasheetError(f"{path}: a corner without {error}") from error
    benches += [bench["name"] for bench in table.get("bench", [])]
    return rows, corners, benches


@dataclass(frozen=True)
class Report:
    name: str
    version: str
    verdict: str
    figures: dict
    status: dict
    checks: tuple


def read_report(path):
    """Verdict, figures and each row's status from a signoff report.json."""
    try:
        report = json.loads(Path(path).read_text())
    except FileNotFoundError as error:
        raise DatasheetError(f"{path}: no such file") from error
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not valid JSON ({error})") from error
    try:
        spec = report["checks"]["spec"]
        status = {item["name"]: "met" if item["status"] == "pass" else "missed" for item in spec["items"]}
        for note in spec["notes"]:
            match = STRETCH_NOTE.match(note)
            if match:
                status[match.group(1)] = f"{match.group(2)} (stretch)"
        checks = tuple((name, check["status"]) for name, check in report["checks"].items())
        return Report(report["name"], report["version"], report["verdict"], report["figures"], status, checks)
    except (KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: not a signoff report, no {error}") from error


def read_samples(path):
    """netlist -> list of the sampled figure, in sample order."""
    samples = {}
    for where, (netlist, _, value) in read_csv(path, ["netlist", "sample", "value"]):
        samples.setdefault(netlist, []).append(number(value, where))
    return samples


def read_response(path):
    """corner -> (frequencies, gain in dB)."""
    response = {}
    for where, (corner, frequency, gain) in read_csv(path, ["corner", "frequency_hz", "gain_db"]):
        frequencies, gains = response.setdefault(corner, ([], []))
        frequencies.append(number(frequency, where))
        gains.append(number(gain, where))
    return response


# ---- collecting from the run folders ---------------------------------------------

def printed(log, name):
    """The values printed under name in an ngspice log."""
    found = []
    for line in Path(log).read_text(errors="replace").splitlines():
        match = PRINTED.match(line)
        if match and match.group(1) == name:
            found.append(number(match.group(2), f"{log}"))
    return found


def sampled(run):
    """The sampled figure of every mismatch run of a run folder, by sample number."""
    folder = Path(run) / "spec" / SAMPLED_BENCH
    runs = sorted((int(match.group(2)), path) for path in folder.glob("*_sample_*")
                  if (match := SAMPLE.match(path.name)))
    if not runs:
        raise DatasheetError(f"{folder}: no mismatch samples")
    values = []
    for index, path in runs:
        found = printed(path / "run.log", SAMPLED_FIGURE) if (path / "run.log").exists() else []
        if len(found) != 1:
            raise DatasheetError(f"{path}: {len(found)} values of {SAMPLED_FIGURE}, expected one")
        values.append((index, found[0]))
    return values


def response_lines(run, corner):
    path = Path(run) / "spec" / RESPONSE_BENCH / corner / RESPONSE_FILE
    if not path.exists():
        raise DatasheetError(f"{path}: no such file")
    lines = []
    for number_, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 2:
            raise DatasheetError(f"{path}, line {number_}: {len(fields)} columns, expected 2")
        frequency, gain = (number(field, f"{path}, line {number_}") for field in fields)
        lines.append([corner, f"{frequency:.6g}", f"{gain:.6g}"])
    if not lines:
        raise DatasheetError(f"{path}: empty")
    return lines


def git(*args):
    result = subprocess.run(["git", *args], capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(f"git {' '.join(args)} failed: {result.stderr.strip()}")
    return result.stdout


def collect(runs, lef, commands, output, own=()):
    """Copies the datasheet's inputs from the run folders into output."""
    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    for name, (source, target) in RUN_FILES.items():
        path = Path(runs[name]) / source
        read_values(path, NETLISTS[name])
        shutil.copyfile(path, output / target)
    for name, target in REPORTS.items():
        path = Path(runs[name]) / "report.json"
        read_report(path)
        shutil.copyfile(path, output / target)

    rows = [["netlist", "sample", "value"]]
    for name in ("schematic", "extracted"):
        rows += [[NETLISTS[name], str(index), repr(value)] for index, value in sampled(runs[name])]
    write_csv(output / "samples.csv", rows)
    lines = [["corner", "frequency_hz", "gain_db"]]
    for corner in RESPONSE_CORNERS:
        lines += response_lines(runs["extracted"], corner)
    write_csv(output / "response.csv", lines)

    try:
        match = LEF_SIZE.search(Path(lef).read_text())
    except FileNotFoundError as error:
        raise DatasheetError(f"{lef}: no such file") from error
    if not match:
        raise DatasheetError(f"{lef}: no SIZE line")
    width, height = (number(value, str(lef)) for value in match.groups())

    changed = [line[3:] for line in git("status", "--porcelain").splitlines()
               if not any(line[3:].startswith(path) for path in own)]
    run = {
        "commit": git("rev-parse", "--short=7", "HEAD").strip(),
        "uncommitted": changed,
        "commands": list(commands),
        "size_um": [width, height],
    }
    (output / "run.toml").write_text(
        "# run.toml  written by python3 -m betony.views.datasheet collect\n"
        f"commit      = \"{run['commit']}\"\n"
        f"uncommitted = {json.dumps(run['uncommitted'])}\n"
        f"commands    = {json.dumps(run['commands'])}\n"
        f"size_um     = [{width!r}, {height!r}]\n")


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        csv.writer(handle, lineterminator="\n").writerows(rows)


# ---- figures of a row ----------------------------------------------------------

def margin(row, value):
    """Distance of value inside the row's bounds, negative outside."""
    margins = []
    if row.low is not None:
        margins.append(value - row.low)
    if row.high is not None:
        margins.append(row.high - value)
    return min(margins)


def worst(row, values):
    """The value with the least margin to the row's bounds."""
    if not values:
        raise DatasheetError(f"row {row.name}: no value to choose from")
    return min(values, key=lambda value: margin(row, value))


def spread(row, values, samples=None):
    """(least, typical, greatest) of a row on one netlist.

    Typical is the worst value printed at tt, or the mean of the samples
    for a row over mismatch; None where the row has no such value.
    """
    if row.samples:
        if not samples:
            raise DatasheetError(f"row {row.name}: no mismatch samples")
        return min(samples), statistics.fmean(samples), max(samples)
    found = [value.value for value in values if value.row == row.name]
    if not found:
        return None
    typical = [value.value for value in values if value.row == row.name and value.where == "tt"]
    return min(found), worst(row, typical) if typical else None, max(found)


def judged(row, report, values):
    """The report's figure of a row and where the run printed it."""
    key = f"spec.{row.name}"
    if key not in report.figures:
        raise DatasheetError(f"row {row.name}: no figure {key} in the report")
    figure = report.figures[key]
    places = [value.where for value in values if value.row == row.name and value.value == figure]
    if not places:
        raise DatasheetError(f"row {row.name}: the report's figure {figure} is not in the values")
    if row.name not in report.status:
        raise DatasheetError(f"row {row.name}: no status in the report")
    return figure, places[0], report.status[row.name]


def sample_statistics(values):
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return mean, sigma, mean + 3 * sigma


# ---- text ---------------------------------------------------------------------

def fmt(value):
    if value is None:
        return "-"
    if value == 0:
        return "0"
    return f"{value:.5g}"


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.low is not None and row.high is not None:
        return f"{fmt(row.low)} to {fmt(row.high)}{unit}"
    if row.low is not None:
        return f"at least {fmt(row.low)}{unit}"
    return f"at most {fmt(row.high)}{unit}"


def corner_text(corner):
    passives = corner.res if corner.res == corner.cap else f"res {corner.res}, cap {corner.cap}"
    bias = dict(corner.params).get("ibias", "1u").replace("u", " uA")
    return [corner.name, f"mos_{corner.process}", f"{corner.temp:g}", f"{corner.vdd:g}", passives, bias]


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    lines += ["| " + " | ".join(str(cell).replace("|", "\\|") for cell in row) + " |" for row in rows]
    return "\n".join(lines)


# ---- plots ----------------------------------------------------------------------

def plot_style():
    import matplotlib
    matplotlib.use("Agg")
    matplotlib.rcParams.update({
        "svg.hashsalt": "ddcc-datasheet",
        "svg.fonttype": "none",
        "font.size": 8,
        "axes.grid": True,
        "grid.linewidth": 0.4,
        "lines.linewidth": 1.0,
    })
    import matplotlib.pyplot as pyplot
    return pyplot


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, format="svg", metadata={"Date": None})


def plot_corners(path, rows, corners, signoff, values):
    pyplot = plot_style()
    figure, axes = pyplot.subplots(len(rows), 1, figsize=(PLOT_SIZE[0], PLOT_SIZE[1] * len(rows)), sharex=True)
    names = [corner.name for corner in corners]
    for axis, row in zip(axes, rows):
        points = [worst(row, [value.value for value in values if value.row == row.name and value.where == name])
                  for name in names]
        first = [index for index, corner in enumerate(corners) if corner.name in signoff]
        other = [index for index in range(len(names)) if index not in first]
        axis.plot(first, [points[index] for index in first], "o", markersize=4, color="tab:blue",
                  label="sign-off corner")
        axis.plot(other, [points[index] for index in other], "o", markersize=4, markerfacecolor="none",
                  color="tab:blue", label="crossing")
        for bound in (row.low, row.high):
            if bound is not None:
                axis.axhline(bound, color="tab:red", linestyle="--", linewidth=1, label="limit")
        axis.set_ylabel(f"{row.name} ({row.unit})")
        axis.set_ylim(bottom=0)
        axis.legend(loc="best")
    axes[-1].set_xticks(range(len(names)), names, rotation=45, ha="right")
    save(figure, path)
    pyplot.close(figure)


def plot_response(path, response, bandwidth_row):
    pyplot = plot_style()
    figure, axis = pyplot.subplots(figsize=PLOT_SIZE)
    for corner, (frequencies, gains) in response.items():
        axis.semilogx(frequencies, [gain - gains[0] for gain in gains], label=corner)
    axis.axhline(-3, color="tab:gray", linestyle=":", linewidth=1, label="-3 dB")
    axis.axvline(bandwidth_row.low * 1e6, color="tab:red", linestyle="--", linewidth=1, label="bw_x limit")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("VX/VY1 against 1 kHz (dB)")
    axis.set_ylim(-30, 5)
    axis.legend(loc="lower left")
    save(figure, path)
    pyplot.close(figure)


def plot_samples(path, row, samples):
    pyplot = plot_style()
    figure, axis = pyplot.subplots(figsize=PLOT_SIZE)
    span = (0, row.high * 1.1)
    axis.hist(samples["layout"], bins=HISTOGRAM_BINS, range=span, color="tab:blue", label="extracted")
    axis.hist(samples["schematic"], bins=HISTOGRAM_BINS, range=span, histtype="step", color="black",
              label="schematic")
    axis.axvline(row.high, color="tab:red", linestyle="--", linewidth=1, label="limit")
    axis.axvline(sample_statistics(samples["layout"])[2], color="tab:blue", linestyle=":", linewidth=1,
                 label="mean + 3 sigma, extracted")
    axis.set_xlabel(f"{row.name} ({row.unit})")
    axis.set_ylabel("samples")
    axis.legend(loc="upper right")
    save(figure, path)
    pyplot.close(figure)


# ---- rendering -------------------------------------------------------------------

@dataclass
class Inputs:
    rows: list
    corners: list
    crossing_corners: list
    benches: list
    extracted: list
    schematic: list
    crossings: list
    report: Report
    crossing_report: Report
    samples: dict
    response: dict
    run: dict
    pins: list


def load(folder, config, crossing_config, pins_path, spice, cell, root="."):
    folder = Path(folder)
    rows, corners, benches = read_config(config, root)
    _, all_corners, _ = read_config(crossing_config, root)
    run = read_toml(folder / "run.toml")
    for key in ("commit", "uncommitted", "commands", "size_um"):
        if key not in run:
            raise DatasheetError(f"{folder / 'run.toml'}: no {key}")
    try:
        pins = read_pins(pins_path, cell, subckt_ports(spice, cell))
    except PinError as error:
        raise DatasheetError(str(error)) from error
    samples = read_samples(folder / "samples.csv")
    for netlist in ("schematic", "layout"):
        if netlist not in samples:
            raise DatasheetError(f"{folder / 'samples.csv'}: no samples of the {netlist}")
    return Inputs(rows, corners, all_corners, benches,
                  read_values(folder / "extracted.csv", "layout"),
                  read_values(folder / "schematic.csv", "schematic"),
                  read_values(folder / "crossings.csv", "layout"),
                  read_report(folder / "report.json"), read_report(folder / "crossings_report.json"),
                  samples, read_response(folder / "response.csv"), run, pins)


def summary_rows(inputs, stretch):
    lines = []
    for row in inputs.rows:
        if row.stretch != stretch:
            continue
        sampled_row = {"layout": None, "schematic": None}
        if row.samples:
            sampled_row = inputs.samples
        extracted = spread(row, inputs.extracted, sampled_row["layout"])
        if extracted is None:
            raise DatasheetError(f"row {row.name}: no value after extraction")
        schematic = spread(row, inputs.schematic, sampled_row["schematic"])
        if schematic is None:
            if row.figure.split(".")[0] in inputs.benches:
                raise DatasheetError(f"row {row.name}: no value on the schematic")
            schematic = (None, None, None)
        figure, where, status = judged(row, inputs.report, inputs.extracted)
        lines.append([f"`{row.name}`", row.about, limit_text(row), *map(fmt, schematic), *map(fmt, extracted),
                      fmt(figure), where, status])
    return lines


def crossing_rows(inputs):
    """Rows measured at every corner of the crossing run, without mismatch."""
    return [row for row in inputs.rows
            if not row.corners and not row.at and not row.samples and row.figure.split(".")[0] in inputs.benches]


def crossing_table(inputs, rows):
    lines = []
    for corner in inputs.crossing_corners:
        cells = [corner.name]
        for row in rows:
            found = [value.value for value in inputs.crossings if value.row == row.name and value.where == corner.name]
            if not found:
                raise DatasheetError(f"row {row.name}: no value at {corner.name} in the crossing run")
            cells.append(fmt(worst(row, found)))
        lines.append(cells)
    status = []
    for row in rows:
        if row.name not in inputs.crossing_report.status:
            raise DatasheetError(f"row {row.name}: no status in the crossing report")
        status.append(inputs.crossing_report.status[row.name])
    lines.append(["status", *status])
    return lines


def rerun_difference(inputs, rows):
    """Largest difference in percent between the crossing run and the sign-off run at the
    sign-off corners, over the worst values that are at least 1 % of their bound."""
    largest = 0.0
    for corner in inputs.corners:
        for row in rows:
            pair = [[value.value for value in values if value.row == row.name and value.where == corner.name]
                    for values in (inputs.extracted, inputs.crossings)]
            if not all(pair):
                raise DatasheetError(f"row {row.name}: no value at {corner.name} in both runs")
            first, second = (worst(row, values) for values in pair)
            scale = max(abs(bound) for bound in (row.low, row.high) if bound is not None)
            if abs(first) >= SMALL * scale:
                largest = max(largest, 100 * abs(second - first) / abs(first))
    return largest


def render(inputs, plots, link, cell="ddcc"):
    """The datasheet's text; the plots are written into plots."""
    run = inputs.run
    commands = ", ".join(f"`{command}`" for command in run["commands"])
    state = f"commit {run['commit']}"
    if run["uncommitted"]:
        state += f" with uncommitted changes to {', '.join(run['uncommitted'])}"
    names = {row.name: row for row in inputs.rows}
    for name in (*PLOT_CORNERS, PLOT_SAMPLED):
        if name not in names:
            raise DatasheetError(f"no row {name} to plot")
    crossing = crossing_rows(inputs)

    signoff_names = {corner.name for corner in inputs.corners}

    corner_lines = [[*corner_text(corner), "sign-off" if corner.name in signoff_names else "crossing"]
                    for corner in inputs.crossing_corners]
    header = ["Row", "Description", "Limit", "Schematic min", "Schematic typ", "Schematic max",
              "Extracted min", "Extracted typ", "Extracted max", "Judged", "At", "Status"]
    width, height = run["size_um"]
    area = inputs.report.figures.get(f"{cell}.area_um2")
    if area is None:
        raise DatasheetError(f"no figure {cell}.area_um2 in the report")
    mismatch = []
    row = names[PLOT_SAMPLED]
    for netlist, label in (("schematic", "schematic"), ("layout", "extracted")):
        values = inputs.samples[netlist]
        mean, sigma, three = sample_statistics(values)
        mismatch.append([label, len(values), fmt(min(values)), fmt(mean), fmt(sigma), fmt(three), fmt(max(values))])
    extracted_three = sample_statistics(inputs.samples["layout"])[2]
    reported = inputs.report.figures.get(f"spec.{row.name}")
    if reported is None or not math.isclose(extracted_three, reported, rel_tol=1e-6):
        raise DatasheetError(f"row {row.name}: mean plus 3 sigma of the samples, {extracted_three}, "
                             f"differs from the report's {reported}")

    sections = [
        "<!-- =========================================================================\n"
        "     ddcc_datasheet.md  generated by python3 -m betony.views.datasheet render\n"
        "     from tests/fixtures/datasheet; run make datasheet, never edit by hand\n"
        "     ========================================================================= -->",
        "# DDCC datasheet",
        "The ddcc cell is a micropower differential difference current conveyor in IHP SG13G2. "
        "It holds VX = VY1 - VY2 + VY3 at its low-impedance terminal and copies the X current to Z "
        "(IZ = IX), from a 1.2 V supply and a bias current of 1 uA. "
        f"The figures below were made at {state} by {commands}, and collected by `make datasheet`. "
        f"The sign-off run (signoff {inputs.report.version}) ended SIGNOFF {inputs.report.verdict}.",
        "## 1 Pins",
        "The pins are given in the following table, in the port order of the subcircuit. "
        "Currents are positive into the pin.",
        table(["Pin", "Direction", "Use", "Nominal", "Range", "Description"],
              [[f"`{pin['name']}`", pin["direction"], pin["use"], pin["nominal"], pin["range"], pin["about"]]
               for pin in inputs.pins]),
        "The tracking rows move the Y inputs as their ranges give, one at a time. With VY1 and VY2 at opposite "
        "ends of their ranges, 100 mV apart, the tracking fails under mismatch, and at ff_cold X can fall toward "
        "ground (DDCC design note, Section 8).",
        "## 2 Operating conditions",
        "Every row holds at the five sign-off corners, and the crossing run repeats the rows at the points "
        "between them. The corners are given in the following table. Passives are the kit's resistor and "
        "capacitor corners.",
        table(["Corner", "MOS", "Temperature (C)", "VDD (V)", "Passives", "IBIAS", "Set"], corner_lines),
        "## 3 Summary",
        "The binding rows are given in the following table. Min and max are taken over every corner and every "
        "value that a bench prints, and typ is the worst value at tt. For a row over mismatch they are the least "
        "sample, the mean and the greatest sample. Judged is the figure that the sign-off run held against the "
        "limit, after extraction, and At is where it was printed.",
        table(header, summary_rows(inputs, stretch=False)),
        "The model rows compare the behavioural model with the netlist it was fitted on, the extracted one, "
        "so their schematic columns show how far the schematic lies from that fit. The model is fitted and held "
        "at IX = 0, and its dynamics do not follow IX. At IX = +2 uA its VX/VY1 bandwidth misses the "
        "transistors' by more than 10 % at every corner (DDCC design note, Section 12.5).",
        "The stretch rows are given in the following table. They are printed and gate nothing.",
        table(header, summary_rows(inputs, stretch=True)),
        f"The block is {fmt(width)} um by {fmt(height)} um, {fmt(area)} um2, as drawn.",
        "## 4 Crossings",
        "The rows measured at every corner are given in the following table at each corner of the crossing run, "
        "after extraction, each cell the worst value that its bench printed there. The last line is the "
        "crossing run's status of the row over all its corners. The crossing run extracts and simulates the "
        "layout again, and at the five sign-off corners its figures differ from those of Section 3 by at most "
        f"{rerun_difference(inputs, crossing):.2g} %, leaving out figures under 1 % of their bound.",
        table(["Corner", *[f"{row.name} ({row.unit})" if row.unit else row.name for row in crossing]],
              crossing_table(inputs, crossing)),
        f"![noise_y1 and bw_x at every corner]({link}/corners.svg)",
        "## 5 Mismatch",
        f"The row `{row.name}` is held as mean plus 3 sigma over {len(inputs.samples['layout'])} mismatch "
        f"samples at tt. The samples are given in the following table, in {row.unit}.",
        table(["Netlist", "Samples", "Least", "Mean", "Sigma", "Mean + 3 sigma", "Greatest"], mismatch),
        f"![{row.name} over the mismatch samples]({link}/tracking.svg)",
        "## 6 Response",
        "The response of VX to VY1 with 2 pF on X, after extraction, is shown below at "
        f"{' and '.join(inputs.response)}. It falls onto a shelf near -3 dB before it drops, so the -3 dB "
        "frequency of the bw_x row moves by several MHz between close designs.",
        f"![VX/VY1 response]({link}/response.svg)",
        "## 7 Sign-off checks",
        "The checks of the sign-off run are given in the following table.",
        table(["Check", "Status"], [[name, status] for name, status in inputs.report.checks]),
    ]

    # plots last, once every table has been read without an error
    plots = Path(plots)
    plots.mkdir(parents=True, exist_ok=True)
    plot_corners(plots / "corners.svg", [names[name] for name in PLOT_CORNERS], inputs.crossing_corners,
                 signoff_names, inputs.crossings)
    plot_response(plots / "response.svg", inputs.response, names["bw_x"])
    plot_samples(plots / "tracking.svg", names[PLOT_SAMPLED], inputs.samples)
    return "\n\n".join(sections) + "\n"


# ---- command line ------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="DDCC datasheet from the sign-off runs")
    steps = parser.add_subparsers(dest="step", required=True)
    gather = steps.add_parser("collect", help="copy the datasheet's inputs from the run folders")
    gather.add_argument("--extracted", required=True)
    gather.add_argument("--schematic", required=True)
    gather.add_argument("--crossings", required=True)
    gather.add_argument("--lef", required=True)
    gather.add_argument("--command", action="append", default=[], help="a command that made the runs")
    gather.add_argument("--own", action="append", default=[], help="a path that collect and render write")
    gather.add_argument("-o", "--output", required=True)
    write = steps.add_parser("render", help="write the datasheet and its plots")
    write.add_argument("folder")
    write.add_argument("--config", default="signoff/ddcc.toml")
    write.add_argument("--crossing-config", default="signoff/ddcc_crossings.toml")
    write.add_argument("--pins", default="design/pins.toml")
    write.add_argument("--spice", default="cells/ddcc.spice")
    write.add_argument("--cell", default="ddcc")
    write.add_argument("--plots", required=True)
    write.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        if args.step == "collect":
            runs = {"extracted": args.extracted, "schematic": args.schematic, "crossings": args.crossings}
            collect(runs, args.lef, args.command, args.output, args.own)
        else:
            inputs = load(args.folder, args.config, args.crossing_config, args.pins, args.spice, args.cell)
            output = Path(args.output)
            link = Path(args.plots).resolve().relative_to(output.resolve().parent).as_posix()
            text = render(inputs, args.plots, link, args.cell)
            output.write_text(text)
    except DatasheetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
