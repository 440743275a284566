# =============================================================================
# model_fit.py  DDCC model parameters from the model bench
# =============================================================================
"""Fits the parameters of models/ddcc.va to the transistor side of one model
bench run and writes them as the .model card of that run's corner.
"""
import argparse
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from betony.views import model_data
from betony.views.model_data import ModelDataError

# The model bench loads X with 2 pF and reads the noise at 1 MHz.
LOAD = 2e-12
NOISE_FREQUENCY = 1e6

# The responses are fitted from the first point up to this frequency.
FIT_TOP = 10e6

# The compensation node's voltage has no scale of its own, so its capacitance
# is fixed and every other loop parameter is fitted against it.
C_COMP = 1e-12

# loop parameters fitted on the responses, with their starting values (near
# the fit at tt), and the weight of each response in the fit
LOOP = {"gm_in": 35e-6, "g_out": 4.5e-6, "c_fb": 2.8e-12, "gm_out": 77e-6, "c_out": 1.3e-12,
        "pole_gate": 8e6, "ff_gain": 4.0, "ff_pole": 16e6}
SPAN = 2.0
WEIGHTS = {"response_x": 3.0, "impedance_x": 1.0, "response_z": 1.0}

ORDER = ("beta1", "beta2", "beta3", "vx_offset", "gm_in", "c_comp", "g_comp", "c_fb", "pole_gate",
         "gm_out", "g_out", "c_out", "ff_gain", "ff_pole", "alpha", "iz_short", "rz",
         "bias_offset", "bias_resistance", "supply_gain", "noise_y1", "noise_x")


# ---- small-signal responses of models/ddcc.va ----------------------------------------

def responses(parameters, frequency, load):
    """VX/VY1, VX/VY2, VX/VY3, IZ/IX and VX/IX of the model with load on X.

    Also the Z current per volt of noise in series with Y1, for the noise fit.
    """
    p = parameters
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    feedforward = p["ff_gain"] * (s / (2 * math.pi * p["ff_pole"])) / (1 + s / (2 * math.pi * p["ff_pole"]))
    gate = p["gm_out"] / ((s * p["c_comp"] + p["g_comp"]) * (1 + s / (2 * math.pi * p["pole_gate"])))
    admittance = s * (p["c_out"] + load) + p["g_out"] + gate * (p["gm_in"] + s * p["c_fb"])

    def follow(target, common):
        return (p["g_out"] * target + gate * p["gm_in"] * (target + feedforward * common)) / admittance

    x1 = follow(p["beta1"], 0.5)
    z_noise = p["alpha"] * gate * (p["gm_in"] * (p["beta1"] + feedforward * 0.5) - (p["gm_in"] + s * p["c_fb"]) * x1)
    return {"response_x": x1, "response_y2": follow(-p["beta2"], 0.5), "response_y3": follow(p["beta3"], 0.0),
            "response_z": p["alpha"] * gate * (p["gm_in"] + s * p["c_fb"]) / admittance,
            "impedance_x": 1 / admittance, "z_noise": z_noise}


def with_loop(parameters, loop, rx, alpha):
    """The parameters with the loop's values, and g_comp and alpha placed for rx and alpha at DC.

    g_comp makes X show rx, and the card's alpha makes Z copy alpha times IX.
    """
    merged = dict(parameters, **loop, c_comp=C_COMP)
    conductance = 1 / rx - merged["g_out"]
    if conductance <= 0:
        raise ModelDataError(f"g_out of {merged['g_out']:.3g} S leaves no loop gain for rx of {rx:.4g} Ohm")
    merged["g_comp"] = merged["gm_out"] * merged["gm_in"] / conductance

    # X's own conductance takes a share of IX at DC, which Z does not copy
    merged["alpha"] = alpha / (1 - merged["g_out"] * rx)
    return merged


def fit_loop(t, fixed, alpha):
    """The loop parameters by least squares on the log ratio of the three responses."""
    frequency = np.asarray(t.frequency)
    chosen = frequency <= FIT_TOP
    if chosen.sum() < 20:
        raise ModelDataError(f"fewer than 20 response points up to {FIT_TOP:.3g} Hz")
    measured = {"response_x": np.asarray(t.response_x)[chosen],
                "impedance_x": np.asarray(t.impedance_x)[chosen],
                "response_z": np.asarray(t.response_z)[chosen]}
    names = list(LOOP)
    start = [math.log10(LOOP[name]) for name in names]
    low = [value - SPAN for value in start]
    high = [value + SPAN for value in start]
    # g_out must leave the loop some gain
    high[names.index("g_out")] = math.log10(0.5 / t.rx)
    start[names.index("g_out")] = min(start[names.index("g_out")], high[names.index("g_out")] - 0.5)

    def residuals(logs):
        loop = {name: 10 ** value for name, value in zip(names, logs)}
        model = responses(with_loop(fixed, loop, t.rx, alpha), frequency[chosen], LOAD)
        out = []
        for key, weight in WEIGHTS.items():
            ratio = weight * np.log(model[key] / measured[key])
            out += [ratio.real, ratio.imag]
        return np.concatenate(out)

    result = least_squares(residuals, start, bounds=(low, high), method="trf", xtol=1e-12, ftol=1e-12,
                           max_nfev=4000)
    if not result.success:
        raise ModelDataError(f"the loop fit did not converge: {result.message}")
    return {name: 10 ** value for name, value in zip(names, result.x)}


def fit(tables):
    """Every parameter from the transistor side of the bench's tables."""
    t = model_data.side(tables, "t")
    beta1, beta2, beta3 = t.betas

    # the midrange of the point alphas holds the largest difference least
    alpha = (max(t.alpha) + min(t.alpha)) / 2

    # bias pin as a line through the sweep, supply current per bias current
    bias = tables["bias"]
    bias_resistance = model_data.slope(bias.scale, bias.columns[0], 0, 2)
    ibias = bias.scale[1]
    bias_offset = bias.columns[0][1] - bias_resistance * ibias
    supply_gain = t.idd / ibias - 1

    fixed = {"beta1": beta1, "beta2": beta2, "beta3": beta3}
    parameters = with_loop(fixed, fit_loop(t, fixed, alpha), t.rx, alpha)

    # X noise less the Y1 noise that reaches Z
    at = responses(parameters, [NOISE_FREQUENCY], LOAD)
    driven = t.noise_y1 * abs(at["z_noise"][0] / at["response_z"][0])
    if driven >= t.noise_x:
        raise ModelDataError(f"the Y1 noise alone drives {driven:.3g} A/sqrt(Hz) into X, "
                             f"more than the {t.noise_x:.3g} read there")
    parameters.update({
        "vx_offset": t.vx - (beta1 - beta2 + beta3) * tables["y1"].scale[1],
        "iz_short": t.iz_zero - t.vz_zero / t.rz, "rz": t.rz,
        "bias_offset": bias_offset, "bias_resistance": bias_resistance, "supply_gain": supply_gain,
        "noise_y1": t.noise_y1, "noise_x": math.sqrt(t.noise_x ** 2 - driven ** 2),
    })
    return parameters


def card(parameters, source, corner):
    lines = ["* " + "=" * 77,
             f"* ddcc_{corner}.inc  fitted parameters of models/ddcc.va at {corner}",
             "* " + "=" * 77,
             "* Generated by python3 -m betony.views.model_fit from the transistor side of",
             f"* the model bench vectors in {source}, which make model-fit copies from",
             f"* its run of the model bench at {corner}. Do not edit by hand.",
             ".model ddcc_model ddcc_va"]
    lines += [f"+ {name:<16} = {parameters[name]:.6e}" for name in ORDER]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="run folder of the model bench at one corner")
    parser.add_argument("--corner", required=True, help="the corner of that run, named in the card")
    parser.add_argument("-o", "--output", required=True, help="parameter file to write")
    parser.add_argument("--source", help="run folder named in the file's header (default: folder)")
    args = parser.parse_args(argv)
    try:
        parameters = fit(model_data.read_folder(args.folder))
    except ModelDataError as error:
        print(f"model_fit: {error}", file=sys.stderr)
        return 2
    Path(args.output).write_text(card(parameters, args.source or args.folder, args.corner))
    for name in ORDER:
        print(f"{name:<16} {parameters[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
