# =============================================================================
# model_data.py  model bench output, read for the fit and the check
# =============================================================================
"""The vectors that benches/ddcc/model.sp writes with wrdata, one file per
analysis, and the figures taken from them for either side of the bench:
the transistor netlist (suffix _t) or the Verilog-A model (suffix _m).
"""
import math
from dataclasses import dataclass
from pathlib import Path

from betony import spice
from betony.spice import SpiceError

SIDES = ("t", "m")

# file: vector names, complex, number of points (0 for any above 10)
FILES = {
    "op":         (("idd_t", "idd_m", "vx_t", "vx_m", "vbias_t", "vbias_m"), False, 1),
    "bias":       (("vbias_t",), False, 3),
    "ix":         (("iz_t", "iz_m", "vx_t", "vx_m"), False, 9),
    "vz":         (("iz_t", "iz_m"), False, 3),
    "y1":         (("vx_t", "vx_m"), False, 3),
    "y2":         (("vx_t", "vx_m"), False, 3),
    "y3":         (("vx_t", "vx_m"), False, 3),
    "ac_x":       (("hx_t", "hx_m"), True, 0),
    "ac_y2":      (("hx_t", "hx_m"), True, 0),
    "ac_y3":      (("hx_t", "hx_m"), True, 0),
    "ac_z":       (("hz_t", "hz_m", "zx_t", "zx_m"), True, 0),
    "noise_y1_t": (("inoise_spectrum",), False, 1),
    "noise_y1_m": (("inoise_spectrum",), False, 1),
    "noise_x_t":  (("inoise_spectrum",), False, 1),
    "noise_x_m":  (("inoise_spectrum",), False, 1),
}


class ModelDataError(SpiceError):
    pass


@dataclass
class Side:
    alpha: list          # (IZ - IZ at IX = 0) / IX at the eight nonzero points
    iz_zero: float       # IZ at IX = 0, A
    vz_zero: float       # Z voltage of that point, V
    rx: float            # Ohm
    rz: float            # Ohm
    betas: tuple
    vx: float            # VX at the operating point, V
    idd: float           # supply current, A
    frequency: list      # Hz
    response_x: list     # VX/VY1, complex
    response_y2: list    # VX/VY2, complex
    response_y3: list    # VX/VY3, complex
    response_z: list     # IZ/IX, complex
    impedance_x: list    # VX/IX with the bench's load on X, Ohm, complex
    bw_x: float          # Hz
    bw_z: float          # Hz
    noise_y1: float      # V/sqrt(Hz)
    noise_x: float       # A/sqrt(Hz)


def read_table(path, count, complex_values, points):
    """One wrdata file of the bench, with the point count it writes."""
    try:
        return spice.read_wrdata(path, count, complex_values, points)
    except SpiceError as error:
        raise ModelDataError(str(error)) from None


def read_folder(folder):
    """Every file of one model bench run."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ModelDataError(f"{folder}: no such run folder")
    return {name: read_table(folder / f"{name}.dat", len(vectors), complex_values, points)
            for name, (vectors, complex_values, points) in FILES.items()}


def slope(scale, values, low, high):
    step = scale[high] - scale[low]
    if step == 0:
        raise ModelDataError("a sweep holds two equal points")
    return (values[high] - values[low]) / step


def bandwidth(frequency, response):
    """First falling crossing of the DC gain less 3 dB, interpolated on log f."""
    gains = [20 * math.log10(abs(value)) if value else -math.inf for value in response]
    target = gains[0] - 3
    for index in range(1, len(gains)):
        if gains[index] < target <= gains[index - 1]:
            share = (gains[index - 1] - target) / (gains[index - 1] - gains[index])
            low, high = math.log10(frequency[index - 1]), math.log10(frequency[index])
            return 10 ** (low + share * (high - low))
    raise ModelDataError(f"the response stays within 3 dB up to {frequency[-1]:.3g} Hz")


def side(tables, which):
    """The figures of one side of the bench, 't' or 'm'."""
    if which not in SIDES:
        raise ModelDataError(f"no side {which!r}")
    column = SIDES.index(which)

    # current transfer, X resistance, Z resistance
    ix = tables["ix"]
    if abs(ix.scale[4]) > 1e-12:
        raise ModelDataError(f"the X sweep's middle point is {ix.scale[4]:g} A, not 0")
    iz = ix.columns[column]
    alpha = [(iz[point] - iz[4]) / ix.scale[point] for point in range(9) if point != 4]
    rx = slope(ix.scale, ix.columns[2 + column], 3, 5)
    vz = tables["vz"]
    rz = 1 / slope(vz.scale, vz.columns[column], 0, 2)

    # voltage transfer, signed as the DDCC adds the inputs
    betas = tuple(sign * slope(tables[name].scale, tables[name].columns[column], 0, 2)
                  for name, sign in (("y1", 1), ("y2", -1), ("y3", 1)))

    # responses and noise
    ac_x, ac_z = tables["ac_x"], tables["ac_z"]
    if any(tables[name].scale != ac_x.scale for name in ("ac_y2", "ac_y3", "ac_z")):
        raise ModelDataError("the AC runs have different frequencies")
    response_x, response_z = ac_x.columns[column], ac_z.columns[column]
    return Side(alpha=alpha, iz_zero=iz[4], vz_zero=vz.scale[1], rx=rx, rz=rz, betas=betas,
                vx=tables["op"].columns[2 + column][0], idd=tables["op"].columns[column][0],
                frequency=ac_x.scale, response_x=response_x, response_y2=tables["ac_y2"].columns[column],
                response_y3=tables["ac_y3"].columns[column], response_z=response_z,
                impedance_x=ac_z.columns[2 + column],
                bw_x=bandwidth(ac_x.scale, response_x), bw_z=bandwidth(ac_z.scale, response_z),
                noise_y1=tables[f"noise_y1_{which}"].columns[0][0],
                noise_x=tables[f"noise_x_{which}"].columns[0][0])
