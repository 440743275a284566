# =============================================================================
# noise_model.py  equations (3) and (5) against the DDCC's .noise
# =============================================================================
"""The thermal-noise equations of Noise Minimization in CMOS Current Mode
Circuits That Employ Differential Input Stage (Section III), evaluated with
the gm of every device from the DDCC's operating point and one noise
coefficient per device type in place of 4kT.
"""
import argparse
import math
import re
import sys
from pathlib import Path

from betony import spice
from betony.ddcc import report
from betony.schematic import ROOT

BENCH = ROOT / "benches" / "ddcc" / "noise.sp"
PENDING = ROOT / "signoff" / "pending"
LIMIT = 0.30            # largest model error against .noise, amplitude
BOLTZMANN = 1.380649e-23

# .noise output and input of each run, as the noise bench holds them
RUNS = {"voltage": ("v(x)", "vy1"), "current": ("v(nz)", "ix")}
UNITS = {"voltage": ("nV/sqrt(Hz)", 1e9), "current": ("pA/sqrt(Hz)", 1e12)}

# Equation devices made of more than one DDCC device. MP is the sixth unit
# of the mirror input: its drain current returns into nd through MCR.
COMPOSED = {"M7": ("M7", "MP")}

# DDCC devices whose .noise contributions each model term stands for
TERMS = {
    "eq3_input_pair": ("voltage", ("M1", "M2", "M3", "M4")),
    "eq3_load":       ("voltage", ("M7", "MP", "M8")),
    "eq5_m9":         ("current", ("M9",)),
    "eq5_m10":        ("current", ("M10",)),
    "eq5_m11":        ("current", ("M11",)),
    "eq5_m12":        ("current", ("M12",)),
}
TOTALS = {"eq3_total": "voltage", "eq3_as_written": "voltage", "eq5_total": "current"}

# devices of each type whose coefficient fit points they are
FIT_DEVICES = {"nmos": ("M1", "M2", "M3", "M4", "M11", "M12"), "pmos": ("M7", "M8", "M9", "M10")}

DDCC_CONTROL = """op
print all
{probes}
noise {output} {source} lin 1 1meg 1meg 1
setplot noise1
print all
"""

FIT_DECK = """* noise coefficient fit, one device at a time
{libraries}.temp {temp}
{circuits}
.control
op
{currents}
{runs}
.endc
.end
"""

FIT_POINT = """* {name}
vd_{name} d_{name} 0 {vd}
hs_{name} n_{name} 0 vd_{name} 1
vg_{name} g_{name} 0 dc {vg} ac 1
vs_{name} s_{name} 0 {vs}
vb_{name} b_{name} 0 {vb}
{lines}
"""

FIT_RUN = """noise v(n_{name}) vg_{name} lin 1 1meg 1meg
let sid_{name} = onoise_spectrum
let gain_{name} = onoise_spectrum / inoise_spectrum
print sid_{name} gain_{name}
"""


class NoiseError(spice.SpiceError):
    pass


def four_kt(temp):
    return 4 * BOLTZMANN * (temp + 273.15)


# ---- equations -------------------------------------------------------------------

def equation3(gm, kn, kp, written=False):
    """Terms of equation (3) at Y1 in V2/Hz.

    As written, the equation counts M3, M4, M7 and M8 and refers them through
    gm4. The corrected form adds M1 on the gain-node side and M2 on the
    diode side, and refers every term through gm1, the Y1 device.
    """
    mirror = (gm["M8"] / gm["M7"]) ** 2
    if written:
        pair = kn * (gm["M4"] + mirror * gm["M3"]) / gm["M4"] ** 2
        load = kp * (gm["M8"] + mirror * gm["M7"]) / gm["M4"] ** 2
    else:
        pair = kn * (gm["M1"] + gm["M4"] + mirror * (gm["M2"] + gm["M3"])) / gm["M1"] ** 2
        load = kp * (gm["M8"] + mirror * gm["M7"]) / gm["M1"] ** 2
    return {"input_pair": pair, "load": load}


def equation5(gm, kn, kp):
    """Terms of equation (5) at X in A2/Hz, one for each of M9 to M12."""
    return {"m9": kp * gm["M9"], "m10": kp * gm["M9"] ** 2 / gm["M10"],
            "m11": kn * gm["M11"], "m12": kn * gm["M11"] ** 2 / gm["M12"]}


def error(model, simulated):
    """Model error in amplitude against .noise, both as powers."""
    if not simulated > 0 or model < 0 or not math.isfinite(model):
        raise NoiseError(f"no error for a model power of {model} against {simulated}")
    return math.sqrt(model / simulated) - 1


def within(value):
    return abs(value) <= LIMIT


# ---- coefficient fit ---------------------------------------------------------------

def fit_coefficient(points):
    """One coefficient K for S_id = K gm over the points, least squares in relative error."""
    if not points:
        raise NoiseError("no fit points")
    if any(not point["gm"] > 0 or not point["sid"] > 0 for point in points):
        raise NoiseError("a fit point has no positive noise or gm")
    own = [point["sid"] / point["gm"] for point in points]
    if not all(math.isfinite(value) for value in own):
        raise NoiseError(f"a fit point has no finite coefficient: {own}")
    return sum(1 / value for value in own) / sum(1 / value ** 2 for value in own)


def fit_deck(points, temp, libraries):
    """One deck with every fit point: each point is a bias and its device lines on nets d, g, s and b."""
    circuits, currents, runs = [], [], []
    for point in points:
        lines = "\n".join(line.format(d=f"d_{point['name']}", g=f"g_{point['name']}", s=f"s_{point['name']}",
                                      b=f"b_{point['name']}") for line in point["lines"])
        circuits.append(FIT_POINT.format(lines=lines, **{key: point[key] for key in ("name", "vd", "vg", "vs", "vb")}))
        currents.append(f"let id_{point['name']} = abs(i(vd_{point['name']}))\nprint id_{point['name']}")
        runs.append(FIT_RUN.format(name=point["name"]))
    return FIT_DECK.format(libraries=libraries, temp=temp, circuits="".join(circuits), currents="\n".join(currents),
                           runs="".join(runs))


def fit_results(points, values):
    """Drain current, gm, drain-current noise and own coefficient of every fit point."""
    results = []
    for point in points:
        name = point["name"].lower()
        keys = [f"id_{name}", f"sid_{name}", f"gain_{name}"]
        for key in keys:
            if key not in values:
                raise NoiseError(f"the fit run printed no {key}")
        sid = values[f"sid_{name}"] ** 2
        gm = values[f"gain_{name}"]
        results.append(dict(point, id=values[f"id_{name}"], gm=gm, sid=sid, k=sid / gm if gm > 0 else float("nan")))
    return results


def ddcc_fit_points(schematic, found, values):
    """Fit points at the bias of every device that the equations name."""
    points = []
    for kind, devices in FIT_DEVICES.items():
        for device in devices:
            lines = [line for line in schematic.splitlines() if re.match(rf"X{device}_\d+ ", line)]
            nets = [nets for name, _, nets, _ in found if name == device]
            if not lines or not nets:
                raise NoiseError(f"the schematic has no device {device}")
            drain, gate, source, bulk = nets[0]
            fingers = [re.sub(r"^X(\S+) \S+ \S+ \S+ \S+ ", r"Xfit_\1 {d} {g} {s} {b} ", line) for line in lines]
            voltages = {key: report.node_voltage(values, net)
                        for key, net in (("vd", drain), ("vg", gate), ("vs", source), ("vb", bulk))}
            points.append(dict(name=device, kind=kind, lines=fingers, **voltages))
    return points


# ---- DDCC runs ----------------------------------------------------------------------

def run_ddcc(schematic_path, point, folder):
    """Operating point and per-device noise of both runs of the noise bench."""
    schematic_path = Path(schematic_path)
    if not schematic_path.is_file():
        raise NoiseError(f"{schematic_path}: schematic not found")
    schematic = schematic_path.read_text()
    found = report.fingers(schematic)
    runs = {}
    for run, (output, source) in RUNS.items():
        control = DDCC_CONTROL.format(probes=report.probes(found), output=output, source=source)
        deck = spice.bench_deck(BENCH, schematic_path.resolve(), point["mos"], point["cap"], point["temp"],
                                point["vdd"], control=control)
        values = spice.values(spice.run(deck, folder, f"{run}.sp"))
        devices, _, _ = report.tables(found, values)
        runs[run] = {"devices": devices, "total": values["inoise_spectrum"] ** 2, "values": values}
    return schematic, found, runs


def fit(schematic, found, values, point, folder):
    points = ddcc_fit_points(schematic, found, values)
    deck = fit_deck(points, point["temp"], spice.library_lines(point["mos"], point["cap"]))
    results = fit_results(points, spice.values(spice.run(deck, folder, "fit.sp")))
    coefficients = {kind: fit_coefficient([result for result in results if result["kind"] == kind])
                    for kind in FIT_DEVICES}
    return results, coefficients


def equation_gm(devices):
    gm = {}
    for name in ("M1", "M2", "M3", "M4", "M7", "M8", "M9", "M10", "M11", "M12"):
        parts = COMPOSED.get(name, (name,))
        missing = [part for part in parts if part not in devices]
        if missing:
            raise NoiseError(f"the operating point has no device {missing[0]}")
        gm[name] = sum(devices[part]["gm"] for part in parts)
        if not gm[name] > 0:
            raise NoiseError(f"{name} has no positive gm ({gm[name]})")
    return gm


def compare(runs, coefficients):
    """Every model figure beside its .noise figure, as powers, with its error."""
    gm = equation_gm(runs["voltage"]["devices"])
    kn, kp = coefficients["nmos"], coefficients["pmos"]
    model = {f"eq3_{term}": value for term, value in equation3(gm, kn, kp).items()}
    model.update({f"eq5_{term}": value for term, value in equation5(gm, kn, kp).items()})
    model["eq3_total"] = model["eq3_input_pair"] + model["eq3_load"]
    model["eq3_as_written"] = sum(equation3(gm, kn, kp, written=True).values())
    model["eq5_total"] = sum(model[f"eq5_{term}"] for term in ("m9", "m10", "m11", "m12"))

    rows = []
    for item, (run, devices) in TERMS.items():
        simulated = sum(runs[run]["devices"][device]["noise2"] for device in devices)
        rows.append({"item": item, "run": run, "model": model[item], "noise": simulated,
                     "error": error(model[item], simulated)})
    for item, run in TOTALS.items():
        rows.append({"item": item, "run": run, "model": model[item], "noise": runs[run]["total"],
                     "error": error(model[item], runs[run]["total"])})
    return gm, rows


def left_out(runs):
    """Devices that no term stands for, with their share of each run's .noise total."""
    shares = {}
    for run, result in runs.items():
        named = {device for term_run, devices in TERMS.values() if term_run == run for device in devices}
        shares[run] = sorted(((device, entry["noise2"], entry["noise2"] / result["total"])
                              for device, entry in result["devices"].items() if device not in named),
                             key=lambda share: -share[1])
    return shares


# ---- listed misses --------------------------------------------------------------------

def listed_misses(path=PENDING):
    """Items of the miss:noise:ITEM rows of the pending list."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NoiseError(f"{path}: pending list not readable ({error})") from error
    return {line.split()[0].split(":", 2)[2] for line in text.splitlines()
            if line.startswith("miss:noise:") and len(line.split()[0].split(":")) == 3}


def verdicts(rows, listed):
    """PASS, FAIL or MISS (listed) for every row, and whether the check holds."""
    unknown = listed - {row["item"] for row in rows}
    holds = not unknown
    lines = [f"FAIL {item}: listed in signoff/pending, but no such item" for item in sorted(unknown)]
    for row in rows:
        met = within(row["error"])
        if met and row["item"] in listed:
            row["verdict"] = "FAIL"
            lines.append(f"FAIL {row['item']}: met, but still listed in signoff/pending")
            holds = False
        elif met:
            row["verdict"] = "pass"
        elif row["item"] in listed:
            row["verdict"] = "MISS"
        else:
            row["verdict"] = "FAIL"
            holds = False
            lines.append(f"FAIL {row['item']}: model {row['error']:+.1%} against .noise, limit {LIMIT:.0%}")
    return holds, lines


# ---- report ----------------------------------------------------------------------------

def amplitude(power, run):
    return UNITS[run][1] * math.sqrt(power)


def markdown(point_label, temp, fits, coefficients, gm, rows, shares):
    kt = four_kt(temp)
    lines = [f"Noise coefficients at {point_label}, fitted on single-transistor .noise runs at 1 MHz, "
             f"each device at its bias in the DDCC (4kT = {kt:.4g} J).", "",
             "| Device | Type | VGS (V) | VDS (V) | VSB (V) | ID (uA) | gm (uS) | sqrt(S_id) (pA/sqrt(Hz)) | K/4kT |",
             "|---|---|---|---|---|---|---|---|---|"]
    for result in fits:
        sign = 1 if result["kind"] == "nmos" else -1
        vgs, vds, vsb = (sign * (result[a] - result[b]) + 0.0 for a, b in (("vg", "vs"), ("vd", "vs"), ("vs", "vb")))
        lines.append(f"| {result['name']} | {result['kind']} | {vgs:.3f} | {vds:.3f} | {vsb:.3f} | "
                     f"{1e6 * result['id']:.3f} | {1e6 * result['gm']:.2f} | {1e12 * math.sqrt(result['sid']):.3f} | "
                     f"{result['k'] / kt:.3f} |")
    lines += ["", "The fitted coefficients are shown in the following table.", "",
              "| Type | K (J) | K/4kT |", "|---|---|---|"]
    lines += [f"| {kind} | {value:.4g} | {value / kt:.3f} |" for kind, value in coefficients.items()]
    lines += ["", "The gm that the equations read are shown in the following table (M7 includes MP).", "",
              "| " + " | ".join(gm) + " |", "|" + "---|" * len(gm),
              "| " + " | ".join(f"{1e6 * value:.2f}" for value in gm.values()) + " |"]
    lines += ["", f"Each model figure is compared with the same .noise run, limit {LIMIT:.0%} in amplitude.", "",
              "| Item | Unit | Model | .noise | Error | Verdict |", "|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['item']} | {UNITS[row['run']][0]} | {amplitude(row['model'], row['run']):.3f} | "
                     f"{amplitude(row['noise'], row['run']):.3f} | {row['error']:+.1%} | {row.get('verdict', '')} |")
    for run, entries in shares.items():
        lines += ["", f"Devices that the equations leave out, {run} noise at {point_label}.", "",
                  f"| Device | Noise ({UNITS[run][0]}) | Share of the total power |", "|---|---|---|"]
        lines += [f"| {device} | {amplitude(power, run):.3f} | {share:.1%} |" for device, power, share in entries]
        lines.append(f"| all of them | {amplitude(sum(power for _, power, _ in entries), run):.3f} | "
                     f"{sum(share for _, _, share in entries):.1%} |")
    return "\n".join(lines) + "\n"


def evaluate(schematic_path, corner, folder, pending=PENDING):
    point = report.condition(corner)
    schematic, found, runs = run_ddcc(schematic_path, point, folder)
    fits, coefficients = fit(schematic, found, runs["voltage"]["values"], point, folder)
    gm, rows = compare(runs, coefficients)
    holds, lines = verdicts(rows, listed_misses(pending))
    text = markdown(report.label(point), point["temp"], fits, coefficients, gm, rows, left_out(runs))
    return holds, text, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="equations (3) and (5) against the DDCC's .noise")
    parser.add_argument("schematic", nargs="?", default="cells/ddcc.spice")
    parser.add_argument("--corner", default="tt", choices=sorted(report.CORNERS))
    parser.add_argument("--folder", default="build/noise_model", help="run folder")
    parser.add_argument("--pending", default=str(PENDING))
    args = parser.parse_args(argv)
    try:
        Path(args.folder).mkdir(parents=True, exist_ok=True)
        holds, text, lines = evaluate(args.schematic, args.corner, args.folder, args.pending)
    except (spice.SpiceError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(text)
    for line in lines:
        print(line)
    print("noise model: " + ("PASS" if holds else "FAIL"))
    return 0 if holds else 1


if __name__ == "__main__":
    sys.exit(main())
