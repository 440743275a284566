# =============================================================================
# hand.py  read-port input device figures for the hand calculation
# =============================================================================
"""Operating point of the read port's input device alone at the unit current,
at every corner, with the unit-current sigma that the kit's mismatch
coefficients give and the dot error that sigma implies.
"""
import argparse
import math
import re
import sys
import tempfile
from pathlib import Path

from betony import spice
from betony.column import dot
from betony.column.schematic import read_sizing
from betony.primitives.common import ParameterError
from betony.schematic import ROOT

CORNERS = spice.read_corners(ROOT / "signoff/column.limits.toml")
UNIT_CURRENT = 100e-9
COLUMN_LINE = 0.6
COEFFICIENTS = {"delvto": "sg13g2_lv_nmos_delvto_mm", "factuo": "sg13g2_lv_nmos_factuo_mm",
                "dw": "sg13g2_lv_nmos_dw_mm"}

DECK = """\
* input device at the unit current
{libraries}.temp {temp}
vd d 0 {drain}
vg g 0 0.3
xdev d g 0 0 sg13_lv_nmos w={w}u l={l}u ng=1
.control
dc vg 0 0.8 0.0005
let id = -i(vd)
let gm = deriv(id)
let gm_id = gm / id
meas dc vgs when id={current}
meas dc gm_over_id find gm_id when id={current}
meas dc off find id at=0
alter vg dc = vgs
op
let vth = @n.xdev.nsg13_lv_nmos[vth]
let cgg = @n.xdev.nsg13_lv_nmos[cgg]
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


def unit_sigma(w, l, gm_over_id, delvto, factuo, dw):
    """Unit-current sigma over mean of one device, and its threshold, width and mobility terms."""
    area = w * l
    threshold = gm_over_id * delvto / math.sqrt(area)
    width = dw * 1e6 / w
    mobility = factuo / math.sqrt(area)
    return math.sqrt(threshold ** 2 + width ** 2 + mobility ** 2), threshold, width, mobility


def device(corner, w, l, folder):
    mos, cap, temp = CORNERS[corner]
    deck = DECK.format(libraries=spice.library_lines(mos, cap), temp=temp, drain=COLUMN_LINE,
                       w=w, l=l, current=UNIT_CURRENT)
    values = spice.values(spice.run(deck, folder))
    missing = {"vgs", "gm_over_id", "off", "vth", "cgg"} - set(values)
    if missing:
        raise spice.SpiceError(f"{corner}: the device run printed no {sorted(missing)}")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("sizing")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    parser.add_argument("--draws", type=int, default=4000)
    args = parser.parse_args(argv)
    try:
        group = read_sizing(args.sizing)["group"]["read_input"]
        w, l = group["w"], group["l"]
        kit = coefficients((spice.kit_folder() / "models" / "sg13g2_moslv_mismatch.lib").read_text())
        print(f"Input device {w:g}/{l:g} um, drain at {COLUMN_LINE} V, {UNIT_CURRENT * 1e9:g} nA; "
              f"kit coefficients {kit}")
        print("| Corner | VGS at IU (mV) | VTH (mV) | Overdrive (mV) | gm/ID (1/V) | ID at VGS = 0 (% of IU) "
              "| Cgg (fF) | Sigma, VT term (%) | Sigma, width term (%) | Sigma, mobility term (%) "
              "| Sigma (%) | Dot error, mean plus 3 sigma (LSB) |")
        print("|---" * 12 + "|")
        with tempfile.TemporaryDirectory() as folder:
            for corner in args.corner or list(CORNERS):
                values = device(corner, w, l, folder)
                sigma, threshold, width, mobility = unit_sigma(w, l, values["gm_over_id"], **kit)
                error = dot.mean_plus_3sigma(dot.ramp_errors(sigma, args.draws, 1))
                print(f"| {corner} | {1e3 * values['vgs']:.1f} | {1e3 * values['vth']:.1f} "
                      f"| {1e3 * (values['vgs'] - values['vth']):.1f} | {values['gm_over_id']:.2f} "
                      f"| {100 * values['off'] / UNIT_CURRENT:.4f} | {1e15 * values['cgg']:.2f} "
                      f"| {100 * threshold:.2f} | {100 * width:.2f} | {100 * mobility:.2f} | {100 * sigma:.2f} "
                      f"| {error:.3f} |")
    except (ParameterError, KeyError, spice.SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
