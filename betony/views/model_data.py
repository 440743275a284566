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
    "ac_z":       (("hz_t", "hz_m"), True, 0),
    "noise_y1_t": (("inoise_spectrum",), False, 1),
    "noise_y1_m": (("inoise_spectrum",), False, 1),
    "noise_x_t":  (("inoise_spectrum",), False, 1),
    "noise_x_m":  (("inoise_spectrum",), False, 1),
}


class ModelDataError(SpiceError):
    pass


@dataclass
class Table:
    scale: list
    columns: list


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
    response_z: list     # IZ/IX, complex
    bw_x: float          # Hz
    bw_z: float          # Hz
    noise_y1: float      # V/sqrt(Hz)
    noise_x: float       # A/sqrt(Hz)


def read_table(path, count, complex_values, points):
    """One wrdata file: a scale column before each vector (two for complex)."""
    path = Path(path)
    if not path.is_file():
        raise ModelDataError(f"{path}: missing")
    width = 3 if complex_values else 2
    scale, columns = [], [[] for _ in range(count)]
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            fields = [float(field) for field in line.split()]
        except ValueError:
            raise ModelDataError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
        if len(fields) != count * width or not all(math.isfinite(field) for field in fields):
            raise ModelDataError(f"{path}:{number}: expected {count * width} finite numbers, read {line.strip()!r}")
        scale.append(fields[0])
        for index in range(count):
            value = fields[index * width + 1:index * width + width]
            columns[index].append(complex(*value) if complex_values else value[0])
    if not scale:
        raise ModelDataError(f"{path}: empty")
    if points and len(scale) != points:
        raise ModelDataError(f"{path}: {len(scale)} points, the bench writes {points}")
    if not points and len(scale) < 10:
        raise ModelDataError(f"{path}: only {len(scale)} points")
    return Table(scale, columns)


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
    if ac_x.scale != ac_z.scale:
        raise ModelDataError("the two AC runs have different frequencies")
    response_x, response_z = ac_x.columns[column], ac_z.columns[column]
    return Side(alpha=alpha, iz_zero=iz[4], vz_zero=vz.scale[1], rx=rx, rz=rz, betas=betas,
                vx=tables["op"].columns[2 + column][0], idd=tables["op"].columns[column][0],
                frequency=ac_x.scale, response_x=response_x, response_z=response_z,
                bw_x=bandwidth(ac_x.scale, response_x), bw_z=bandwidth(ac_z.scale, response_z),
                noise_y1=tables[f"noise_y1_{which}"].columns[0][0],
                noise_x=tables[f"noise_x_{which}"].columns[0][0])
