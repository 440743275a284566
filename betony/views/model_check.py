# =============================================================================
# model_check.py  model errors against the transistor netlist
# =============================================================================
"""Post script of the model bench. It reads the vectors that the bench wrote
in $SIGNOFF_DIR and prints each error in percent of the transistor figure.
"""
import argparse
import math
import os
import sys

from betony.views import model_data
from betony.views.model_data import ModelDataError


def percent_error(model, reference):
    """Distance of the model from the reference, in percent of the reference."""
    if reference == 0:
        raise ModelDataError("a reference figure of 0 has no percent error")
    return 100 * abs(model - reference) / abs(reference)


# The response is compared in dB over this band.
BAND = (1e3, 10e6)


def response_difference_db(frequency, transistor, model, band=BAND):
    """Largest magnitude difference in dB between two responses within the band."""
    if not len(frequency) == len(transistor) == len(model):
        raise ModelDataError("the two responses have different lengths")
    low, high = band
    inside = [index for index, point in enumerate(frequency) if low * (1 - 1e-9) <= point <= high * (1 + 1e-9)]
    if not inside or frequency[inside[0]] > low * 1.5 or frequency[inside[-1]] < high / 1.5:
        raise ModelDataError(f"the responses do not span {low:.3g} Hz to {high:.3g} Hz")
    worst = 0.0
    for index in inside:
        if transistor[index] == 0 or model[index] == 0:
            raise ModelDataError(f"a response is 0 at {frequency[index]:.4g} Hz")
        worst = max(worst, abs(20 * math.log10(abs(model[index]) / abs(transistor[index]))))
    return worst


def errors(transistor, model):
    """Each printed figure with its values, in the order the bench prints them."""
    if transistor.frequency != model.frequency:
        raise ModelDataError("the two sides have different frequencies")
    alpha = max(percent_error(mine, theirs) for mine, theirs in zip(model.alpha, transistor.alpha))
    return [
        ("alpha_error_pct", alpha),
        ("bw_error_pct", percent_error(model.bw_x, transistor.bw_x)),
        ("rx_error_pct", percent_error(model.rx, transistor.rx)),
        ("rz_error_pct", percent_error(model.rz, transistor.rz)),
        ("noise_error_pct", percent_error(model.noise_y1, transistor.noise_y1)),
        ("noise_error_pct", percent_error(model.noise_x, transistor.noise_x)),
        ("response_db", response_difference_db(transistor.frequency, transistor.response_x, model.response_x)),
    ]


# ---- side by side table ------------------------------------------------------

ROWS = [
    ("alpha at +2 uA",          lambda side: side.alpha[-1], 1, ""),
    ("alpha at -2 uA",          lambda side: side.alpha[0], 1, ""),
    ("VX/VY1 bandwidth",        lambda side: side.bw_x, 1e-6, "MHz"),
    ("IZ/IX bandwidth",         lambda side: side.bw_z, 1e-6, "MHz"),
    ("RX",                      lambda side: side.rx, 1, "Ohm"),
    ("RZ",                      lambda side: side.rz, 1e-6, "MOhm"),
    ("noise at Y1, 1 MHz",      lambda side: side.noise_y1, 1e9, "nV/sqrt(Hz)"),
    ("noise at X, 1 MHz",       lambda side: side.noise_x, 1e12, "pA/sqrt(Hz)"),
    ("supply current",          lambda side: side.idd, 1e6, "uA"),
    ("VX at Y = 0.6 V",         lambda side: side.vx, 1e3, "mV"),
]


# responses compared in dB, with the bench's load on X
SHAPES = [
    ("VX/VY1", "response_x"),
    ("VX/VY2", "response_y2"),
    ("VX/VY3", "response_y3"),
    ("IZ/IX", "response_z"),
    ("VX/IX", "impedance_x"),
]


def table(transistor, model):
    lines = ["| Figure | Transistors | Model | Error (%) |", "|---|---|---|---|"]
    for name, pick, factor, unit in ROWS:
        theirs, mine = pick(transistor) * factor, pick(model) * factor
        label = f"{name} ({unit})" if unit else name
        lines.append(f"| {label} | {theirs:.5g} | {mine:.5g} | {percent_error(mine, theirs):.2f} |")
    lines += ["", "| Response | Largest difference, 1 kHz to 10 MHz (dB) |", "|---|---|"]
    for name, key in SHAPES:
        difference = response_difference_db(transistor.frequency, getattr(transistor, key), getattr(model, key))
        lines.append(f"| {name} | {difference:.3f} |")
    return "\n".join(lines)


def report(folder, with_table=False):
    """The printed lines of one bench run: the table if asked, then each error."""
    tables = model_data.read_folder(folder)
    transistor, model = model_data.side(tables, "t"), model_data.side(tables, "m")
    lines = [table(transistor, model)] if with_table else []
    return lines + [f"{name} = {value:.6g}" for name, value in errors(transistor, model)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="the bench's run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--table", action="store_true", help="print both sides as a table ahead of the errors")
    args = parser.parse_args(argv)
    if not args.folder:
        print("model_check: no run folder and no SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        print("\n".join(report(args.folder, args.table)))
    except ModelDataError as error:
        print(f"model_check: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
