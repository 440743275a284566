# =============================================================================
# hand.py  read-port input device figures for the hand calculation
# =============================================================================
"""Operating point of the read port's input device alone at the unit current,
at every corner, with the unit-current sigma that the kit's mismatch
coefficients give, the dot error that sigma implies, and the off current
with its input at 0 V.
"""
import argparse
import math
import re
import sys
import tempfile
import tomllib

from betony import spice
from betony.column import dot
from betony.column.schematic import read_sizing
from betony.primitives.common import ParameterError
from betony.schematic import ROOT

LIMITS = ROOT / "signoff/column.limits.toml"
UNIT_CURRENT = 100e-9
COLUMN_LINE = 0.6
LOW_DRAIN = 0.05
ROWS = 16
COEFFICIENTS = {"delvto": "sg13g2_lv_nmos_delvto_mm", "factuo": "sg13g2_lv_nmos_factuo_mm",
                "dw": "sg13g2_lv_nmos_dw_mm"}
SIZE = re.compile(r"^(\d+)x([0-9.]+)/([0-9.]+)$")
SUFFIX = {"p": 1e-12, "n": 1e-9, "u": 1e-6}
# below this off current the junctions' leakage sets it, and the swing means nothing
LEAST_CHANNEL_OFF = 1e-15

DECK = """\
* input device at the unit current
{libraries}.temp {temp}
vd d 0 {low_drain}
vg g 0 0.3
{devices}
.control
dc vg 0 0 1
let off_low = -i(vd)
print off_low
alter vd dc = {drain}
dc vg -0.1 1.0 0.0005
let id = -i(vd)
let gm = deriv(id)
let gm_id = gm / id
let swing = id / gm
meas dc vgs when id={current}
meas dc gm_over_id find gm_id when id={current}
meas dc off find id at=0
meas dc swing_off find swing at=0
alter vg dc = vgs
op
let vth = @n.xd{last}.nsg13_lv_nmos[vth]
let cgg = {cgg}
print vth
print cgg
.endc
.end
"""


def coefficients(text):
    """The kit's NMOS mismatch parameters, by our short names."""
    found = {}
    for name, parameter in COEFFICIENTS.items():
        match = re.search(rf"^\.param\s+{parameter}\s*=\s*([-+0-9.eE]+)", text, re.M)
        if not match:
            raise spice.SpiceError(f"the kit's mismatch file has no {parameter}")
        found[name] = float(match.group(1))
    return found


def unit_sigma(w, l, gm_over_id, delvto, factuo, dw, series=1):
    """Unit-current sigma over mean, and its threshold, width and mobility terms.

    The gates of a series chain are drawn apart, so each term of one gate
    falls by the square root of their number, as for one gate of their
    whole area.
    """
    area = w * l * series
    threshold = gm_over_id * delvto / math.sqrt(area)
    width = dw * 1e6 / w / math.sqrt(series)
    mobility = factuo / math.sqrt(area)
    return math.sqrt(threshold ** 2 + width ** 2 + mobility ** 2), threshold, width, mobility


def chain(w, l, series):
    """Series gates from the drain d to ground, all on the gate g."""
    lines = []
    for k in range(series):
        drain = "d" if k == 0 else f"n{k}"
        source = "0" if k == series - 1 else f"n{k + 1}"
        lines.append(f"xd{k} {drain} g {source} 0 sg13_lv_nmos w={w}u l={l}u ng=1")
    return "\n".join(lines)


def device(corner, w, l, folder, series=1, current=UNIT_CURRENT, corners=None):
    mos, cap, temp = (corners or spice.read_corners(LIMITS))[corner]
    cgg = " + ".join(f"@n.xd{k}.nsg13_lv_nmos[cgg]" for k in range(series))
    deck = DECK.format(libraries=spice.library_lines(mos, cap), temp=temp, drain=COLUMN_LINE, low_drain=LOW_DRAIN,
                       devices=chain(w, l, series), current=current, last=series - 1, cgg=cgg)
    values = spice.values(spice.run(deck, folder))
    missing = {"vgs", "gm_over_id", "off", "off_low", "swing_off", "vth", "cgg"} - set(values)
    if missing:
        raise spice.SpiceError(f"{corner}: the device run printed no {sorted(missing)}")
    return values


def swing(values):
    """n UT at VGS = 0 in mV, or a dash where the off current is too small to read it."""
    return "-" if values["off"] < LEAST_CHANNEL_OFF else f"{1e3 * values['swing_off']:.1f}"


def size_of(text):
    """A device size 'NxW/L': N series gates of W by L um."""
    match = SIZE.match(text.replace(" ", ""))
    if not match:
        raise ParameterError(f"size {text!r} is not of the form NxW/L, for example 16x0.2/0.5")
    series, w, l = int(match.group(1)), float(match.group(2)), float(match.group(3))
    if series < 1 or w <= 0 or l <= 0:
        raise ParameterError(f"size {text!r} needs at least one gate of positive W and L")
    return series, w, l


def unit_currents(path):
    """The unit current of each corner of a sign-off file, from its iu parameter or the baseline."""
    try:
        with open(path, "rb") as handle:
            corners = tomllib.load(handle).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise spice.SpiceError(f"{path}: corners not readable ({error})") from error
    currents = {}
    for corner in corners:
        value = corner.get("params", {}).get("iu")
        if value is None:
            currents[corner["name"]] = UNIT_CURRENT
            continue
        match = re.fullmatch(r"([0-9.]+)([pnu]?)", str(value))
        if not match:
            raise spice.SpiceError(f"{path}: corner {corner['name']} has an iu of {value!r}, not a current")
        currents[corner["name"]] = float(match.group(1)) * SUFFIX.get(match.group(2), 1)
    return currents


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("sizing")
    parser.add_argument("--corners", action="append", help=f"sign-off file of the corners (default {LIMITS.name})")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--size", action="append", help="an input device NxW/L in place of the sizing file's")
    parser.add_argument("--draws", type=int, default=4000)
    args = parser.parse_args(argv)
    try:
        group = read_sizing(args.sizing)["group"]["read_input"]
        sizes = [size_of(text) for text in args.size] if args.size else [
            (group.get("series", 1), group["w"], group["l"])]
        corners, currents = {}, {}
        for path in args.corners or [LIMITS]:
            corners.update(spice.read_corners(path))
            currents.update(unit_currents(path))
        unknown = sorted(set(args.corner or []) - set(corners))
        if unknown:
            raise ParameterError(f"no corner {unknown} in {[str(path) for path in args.corners or [LIMITS]]}")
        kit = coefficients((spice.kit_folder() / "models" / "sg13g2_moslv_mismatch.lib").read_text())
        print(f"Drain at {COLUMN_LINE} V (off current also at {LOW_DRAIN} V); kit coefficients {kit}")
        print("| Device | Corner | IU (nA) | VGS at IU (mV) | VTH (mV) | Overdrive (mV) | gm/ID (1/V) "
              "| ID at VGS = 0 (% of IU) | Same at VDS = 0.05 V (% of IU) | n UT at VGS = 0 (mV) | Cgg (fF) "
              "| 16 Cgg VIN (fC) | Sigma, VT term (%) | Sigma, width term (%) | Sigma, mobility term (%) "
              "| Sigma (%) | Dot error, mean plus 3 sigma (LSB) |")
        print("|---" * 17 + "|")
        with tempfile.TemporaryDirectory() as folder:
            for series, w, l in sizes:
                for corner in args.corner or list(corners):
                    current = currents[corner]
                    values = device(corner, w, l, folder, series, current, corners)
                    sigma, threshold, width, mobility = unit_sigma(w, l, values["gm_over_id"], **kit, series=series)
                    error = dot.mean_plus_3sigma(dot.ramp_errors(sigma, args.draws, 1))
                    print(f"| {series}x{w:g}/{l:g} | {corner} | {current * 1e9:.0f} | {1e3 * values['vgs']:.1f} "
                          f"| {1e3 * values['vth']:.1f} | {1e3 * (values['vgs'] - values['vth']):.1f} "
                          f"| {values['gm_over_id']:.2f} | {100 * values['off'] / current:.4f} "
                          f"| {100 * values['off_low'] / current:.4f} | {swing(values)} "
                          f"| {1e15 * values['cgg']:.2f} | {ROWS * 1e15 * values['cgg'] * values['vgs']:.1f} "
                          f"| {100 * threshold:.2f} | {100 * width:.2f} | {100 * mobility:.2f} | {100 * sigma:.2f} "
                          f"| {error:.3f} |")
    except (ParameterError, KeyError, spice.SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
