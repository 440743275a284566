# =============================================================================
# report.py  DDCC operating point and noise contributions per device
# =============================================================================
import argparse
import math
import re
import sys
import tempfile
from pathlib import Path

from betony import spice
from betony.schematic import ROOT

LIMITS = ROOT / "signoff" / "ddcc.limits.toml"
FINGER = re.compile(r"^X(\w+?)_(\d+) (.+?) (sg13_lv_[np]mos) ", re.M)

FIXTURE = """* ddcc {title}
.option reltol=1e-5
.lib {{kit}}/models/cornerMOSlv.lib {{mos}}
.lib {{kit}}/models/cornerCAP.lib {{cap}}
.temp {{temp}}
.include {{cells}}
vsup   vdd 0 {{vdd}}
ibias  vdd ibias {{ibias}}
vy1    y1 0 dc 0.6 ac 1
vy2    y2 0 0.6
vy3    y3 0 0.6
vz     z 0 0.6
cx     x 0 2p
xdut   y1 y2 y3 x z ibias vdd 0 ddcc
.control
{control}
.endc
.end
"""
BENCH = FIXTURE.format(title="report", control="""op
print all
{probes}
ac dec 10 100k 10meg
let phase = 180 / pi * cph(v(x))
let gain = db(v(x))
let phase_1meg_deg = phase[10]
print phase_1meg_deg
{gains}
noise v(x) vy1 lin 1 1meg 1meg 1
setplot noise1
print all""")
TRACK = FIXTURE.format(title="tracking report", control="{sweeps}")
TRACK_POINTS = (0.5, 0.55, 0.6, 0.65, 0.7)
VDD = 1.2         # V, the sign-off supply of architecture Section 2
IBIAS_UA = 1.0    # uA into the ibias pin
RESPONSE_POINTS = {10: "1.0", 13: "2.0", 14: "2.5", 15: "3.2", 16: "4.0"}   # MHz, 10 points a decade from 100 kHz


class ReportError(spice.SpiceError):
    pass


def read_corners(path=LIMITS):
    try:
        return spice.read_corners(path)
    except spice.SpiceError as error:
        raise ReportError(str(error)) from None


CORNERS = read_corners()


def fingers(schematic):
    """Transistor fingers of the schematic as (device, instance, nets, model)."""
    found = [(device, f"x{device.lower()}_{index}", nets.split(), model)
             for device, index, nets, model in FINGER.findall(schematic)]
    if not found:
        raise ReportError("the schematic has no transistor fingers")
    return found


def probes(found):
    lines = []
    for _, instance, _, model in found:
        for quantity in ("ids", "gm", "gds", "vdss"):
            lines.append(f"print @n.xdut.{instance}.n{model}[{quantity}]")
    return "\n".join(lines)


def node_voltage(values, net):
    """The printed operating-point voltage of a net of the bench or of the DDCC inside it."""
    if net in ("vss", "0"):
        return 0.0
    for key in (f"v({net})", f"{net}", f"v(xdut.{net})", f"xdut.{net}"):
        if key in values:
            return values[key]
    raise ReportError(f"no voltage for net {net}")


def tables(found, values):
    """Per-device operating point and input-referred noise at 1 MHz."""
    def node(net):
        return node_voltage(values, net)

    for key in ("onoise_spectrum", "inoise_spectrum"):
        if key not in values:
            raise ReportError(f"the noise run printed no {key}")
    gain = values["onoise_spectrum"] / values["inoise_spectrum"]
    devices = {}
    for device, instance, nets, model in found:
        drain, gate, source, _ = nets
        keys = [f"@n.xdut.{instance}.n{model}[{q}]" for q in ("ids", "gm", "gds", "vdss")]
        noise_key = f"onoise_n.xdut.{instance}.n{model}"
        for key in keys + [noise_key]:
            if key not in values:
                raise ReportError(f"the run printed no {key}")
        entry = devices.setdefault(device, {"fingers": 0, "id": 0.0, "gm": 0.0, "gds": 0.0, "noise2": 0.0,
                                            "vgs": node(gate) - node(source),
                                            "vds": node(drain) - node(source),
                                            "vdsat": values[keys[3]]})
        entry["fingers"] += 1
        entry["id"] += abs(values[keys[0]])
        entry["gm"] += values[keys[1]]
        entry["gds"] += values[keys[2]]
        entry["noise2"] += (values[noise_key] / gain) ** 2
    for entry in devices.values():
        entry["noise_nv"] = 1e9 * math.sqrt(entry["noise2"])
    if "vsup#branch" not in values:
        raise ReportError("the run printed no supply current")
    return devices, 1e9 * values["inoise_spectrum"], -1e6 * values["vsup#branch"]


def condition(corner, temp=None, vdd=None, ibias_ua=None):
    """The corner's models and temperature, with the supply and bias current, any of them overridden."""
    if corner not in CORNERS:
        raise ReportError(f"unknown corner {corner}")
    mos, cap, corner_temp = CORNERS[corner]
    result = {"corner": corner, "mos": mos, "cap": cap, "temp": corner_temp if temp is None else temp,
              "vdd": VDD if vdd is None else vdd, "ibias_ua": IBIAS_UA if ibias_ua is None else ibias_ua}
    if not 0.5 <= result["vdd"] <= 1.5 or not 0 < result["ibias_ua"] <= 10 or not -60 <= result["temp"] <= 175:
        raise ReportError(f"condition out of range: {result['temp']} C, {result['vdd']} V, {result['ibias_ua']} uA")
    return result


def label(point):
    """A corner's name, with the conditions that differ from the corner's own."""
    changes = []
    if point["temp"] != CORNERS[point["corner"]][2]:
        changes.append(f"{point['temp']:g} C")
    if point["vdd"] != VDD:
        changes.append(f"{point['vdd']:g} V")
    if point["ibias_ua"] != IBIAS_UA:
        changes.append(f"IBIAS {point['ibias_ua']:g} uA")
    return point["corner"] + (" at " + ", ".join(changes) if changes else "")


def simulate(template, point, folder, **fields):
    if isinstance(point, str):
        point = condition(point)
    try:
        deck = template.format(kit=spice.kit_folder(), mos=point["mos"], cap=point["cap"], temp=point["temp"],
                               vdd=point["vdd"], ibias=f"{point['ibias_ua']:g}u", **fields)
        return spice.values(spice.run(deck, folder, "report.sp"))
    except spice.SpiceError as error:
        raise ReportError(f"{error}, at {label(point)}") from error


def run(schematic_path, point, folder):
    if isinstance(point, str):
        point = condition(point)
    found = fingers(Path(schematic_path).read_text())
    values = simulate(BENCH, point, folder, cells=Path(schematic_path).resolve(), probes=probes(found), gains=gains())
    return (*tables(found, values), label(point), response(values))


def track_ends(schematic_path, point, folder):
    """Tracking error in mV at the sweep points of every Y input."""
    if not Path(schematic_path).is_file():
        raise ReportError(f"{schematic_path}: schematic not found")
    sweeps = []
    for source in ("vy1", "vy2", "vy3"):
        sweeps.append(f"dc {source} 0.5 0.7 0.05")
        sweeps.append("let error = 1e3 * (v(x) - (v(y1) - v(y2) + v(y3)))")
        sweeps += [f"let {source}_{index} = error[{index}]" for index in range(len(TRACK_POINTS))]
        sweeps += [f"print {source}_{index}" for index in range(len(TRACK_POINTS))]
    values = simulate(TRACK, point, folder, cells=Path(schematic_path).resolve(), sweeps="\n".join(sweeps))
    table = {}
    for source in ("vy1", "vy2", "vy3"):
        keys = [f"{source}_{index}" for index in range(len(TRACK_POINTS))]
        if any(key not in values for key in keys):
            raise ReportError(f"the tracking run printed no errors for {source}")
        table[source] = [values[key] for key in keys]
    return table


def track_markdown(table, corner):
    lines = [f"Corner {corner}: VX - (VY1 - VY2 + VY3) in mV, one Y input swept, the others at 0.6 V.", "",
             "| Swept input | " + " | ".join(f"{point:.2f} V" for point in TRACK_POINTS) + " |",
             "|---|" + "---|" * len(TRACK_POINTS)]
    for source, errors in table.items():
        lines.append(f"| {source[1:].upper()} | " + " | ".join(f"{error:.2f}" for error in errors) + " |")
    return "\n".join(lines) + "\n"


def gains():
    lines = []
    for index in RESPONSE_POINTS:
        lines += [f"let gain_{index} = gain[{index}]", f"print gain_{index}"]
    return "\n".join(lines)


def response(values):
    """Phase at 1 MHz in degrees and gain in dB of VX/VY1 at the response points."""
    keys = ["phase_1meg_deg"] + [f"gain_{index}" for index in RESPONSE_POINTS]
    for key in keys:
        if key not in values:
            raise ReportError(f"the run printed no {key}")
    return values["phase_1meg_deg"], {RESPONSE_POINTS[index]: values[f"gain_{index}"] for index in RESPONSE_POINTS}


def markdown(devices, total, idd, corner, gain=None):
    head = f"Corner {corner}: total {total:.1f} nV/sqrt(Hz) at Y1, idd {idd:.2f} uA"
    if gain is not None:
        phase, points = gain
        head += f", VX/VY1 phase {phase:.1f} degrees at 1 MHz and gain " + ", ".join(
            f"{value:.2f} dB at {frequency} MHz" for frequency, value in points.items())
    lines = [head + ".", "",
             "| Device | Fingers | ID (uA) | VGS (V) | VDS (V) | VDSsat (V) | gm (uS) | gm/ID (1/V) | gds (nS) "
             "| Noise (nV/sqrt(Hz)) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for name, entry in devices.items():
        gm_id = entry["gm"] / entry["id"] if entry["id"] > 1e-12 else float("nan")
        lines.append(f"| {name} | {entry['fingers']} | {1e6 * entry['id']:.3f} | {entry['vgs']:.3f} | "
                     f"{entry['vds']:.3f} | {entry['vdsat']:.3f} | {1e6 * entry['gm']:.2f} | {gm_id:.1f} | {1e9 * entry['gds']:.1f} | "
                     f"{entry['noise_nv']:.2f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="DDCC operating point and noise per device")
    parser.add_argument("schematic", nargs="?", default="cells/ddcc.spice")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    parser.add_argument("--track", action="store_true", help="tracking error at the sweep points instead")
    parser.add_argument("--temp", type=float, help="temperature in C instead of the corner's")
    parser.add_argument("--vdd", type=float, help=f"supply in V instead of {VDD}")
    parser.add_argument("--ibias", type=float, help=f"bias current in uA instead of {IBIAS_UA}")
    args = parser.parse_args(argv)
    try:
        for corner in args.corner or ["tt", "ss_hot"]:
            point = condition(corner, args.temp, args.vdd, args.ibias)
            with tempfile.TemporaryDirectory() as folder:
                if args.track:
                    print(track_markdown(track_ends(args.schematic, point, folder), label(point)))
                else:
                    print(markdown(*run(args.schematic, point, folder)))
    except (spice.SpiceError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
