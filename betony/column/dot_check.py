# =============================================================================
# dot_check.py  post script of the dot-product benches
# =============================================================================
"""Reads the vectors that benches/column/dot.sp (or with --mc dotmc.sp) wrote
in $SIGNOFF_DIR, samples z at the end of every integration and prints the
endpoint-line error, the monotone flag and the unit step; for dot.sp also the
other patterns' distance from the ramp's own endpoint line, the largest
spread among samples of equal dot product, the distance of VIN from its
settled value at every fall of rst, that of the sixteen rising lines from VIN
at the fall of rst after they rose together, and the full-scale read's charge
against the DC column current.
"""
import math
import sys
from pathlib import Path

import numpy

from betony import spice
from betony.column import dot, dot_bench
from betony.column.dot import DotError
from betony.column.patterns import PATTERNS
from betony.spice import SpiceError


def at(time, values, instant):
    """A vector's value at an instant in ns, which the transient must reach.

    The end is widened by a part in 1e9, so that a sample at the stop time stays in.
    """
    seconds = instant * 1e-9
    if not time[0] <= seconds <= time[-1] * (1 + 1e-9):
        raise SpiceError(f"the transient spans {time[0]:g} s to {time[-1]:g} s, not {seconds:g} s")
    return float(numpy.interp(seconds, time, values))


def samples(time, z, integrations):
    """Sampled z by dot product."""
    result = {}
    for integration in integrations:
        result.setdefault(integration.product, []).append(at(time, z, integration.sample))
    return result


def pattern_samples(time, z, integrations):
    """Sampled z of the ramp by dot product, and (dot product, sample) of every other pattern."""
    ramp, others = {}, {}
    for integration in integrations:
        value = at(time, z, integration.sample)
        if integration.pattern == dot_bench.RAMP_PATTERN:
            ramp[integration.product] = value
        else:
            others[integration.pattern] = (integration.product, value)
    return ramp, others


def vin_error(time, vin, integrations):
    """Largest distance of VIN at a fall of rst from its value at the operating point, V."""
    return max(abs(at(time, vin, integration.fall) - vin[0]) for integration in integrations)


def line_error(time, vin, lines, rising):
    """Largest distance of a line from VIN at the fall of rst after all rose together, V."""
    settled = at(time, vin, rising.fall)
    return max(abs(at(time, line, rising.fall) - settled) for line in lines)


# ---- charge of the full-scale read ---------------------------------------------------

def operating_points(text):
    """(z, column current) at each operating point of the charge check, and the capacitance at z, from the log."""
    found = spice.values(text)
    points = [(spice.logged(found, f"charge_z_{point}"), spice.logged(found, f"charge_i_{point}"))
              for point in dot_bench.CHARGE_POINTS]
    return points, spice.logged(found, "charge_c")


def column_current(points, z):
    """The current at each z, linear between the operating points and along the end segments beyond them."""
    points = sorted(points)
    levels = numpy.array([point[0] for point in points])
    currents = numpy.array([point[1] for point in points])
    if len(points) < 2 or numpy.any(numpy.diff(levels) <= 0):
        raise DotError(f"the operating points need two or more distinct levels of z, got {list(levels)}")
    if numpy.any(currents <= 0):
        raise DotError(f"a column current at the operating points is not positive: {list(currents)}")
    z = numpy.asarray(z, float)
    segment = numpy.clip(numpy.searchsorted(levels, z) - 1, 0, len(points) - 2)
    slope = (currents[segment + 1] - currents[segment]) / (levels[segment + 1] - levels[segment])
    return currents[segment] + slope * (z - levels[segment])


def charges(time, z, integration, points, capacitance):
    """Charge of one integration on z, from the transient and from the DC column current, C.

    The transient's is the capacitance at z times the rise of z; the DC one
    is the current at the transient's z integrated over the same time.
    """
    if not capacitance > 0:
        raise DotError(f"the capacitance at z is {capacitance:g} F, not positive")
    fall, sample = integration.fall * 1e-9, integration.sample * 1e-9
    start, end = at(time, z, integration.fall), at(time, z, integration.sample)
    inside = (time > fall) & (time < sample)
    instants = numpy.concatenate([[fall], time[inside], [sample]])
    levels = numpy.concatenate([[start], z[inside], [end]])
    currents = column_current(points, levels)
    direct = float(numpy.sum((currents[1:] + currents[:-1]) / 2 * numpy.diff(instants)))
    return capacitance * (end - start), direct


def charge_error_pct(transient, direct):
    """The transient's charge against the DC one, in percent of the DC charge."""
    if not (math.isfinite(transient) and math.isfinite(direct)) or direct <= 0:
        raise DotError(f"the charges are {transient:g} C and {direct:g} C; the DC one must be positive")
    return 100 * abs(transient - direct) / direct


def figures(folder, mc=False):
    folder = Path(folder)
    if not folder.is_dir():
        raise SpiceError(f"{folder}: no such run folder")
    plan = dot_bench.schedule(short=not mc)
    if mc:
        data = spice.read_wrdata(folder / "dotmc.dat", 1)
        time, (z,) = numpy.asarray(data.scale), [numpy.asarray(column) for column in data.columns]
    else:
        data = spice.read_wrdata(folder / "dot.dat", 2 + dot_bench.ROWS)
        time = numpy.asarray(data.scale)
        z, vin, *lines = (numpy.asarray(column) for column in data.columns)
    sampled = samples(time, z, plan.integrations)
    result = [("error_lsb", dot.error_lsb(sampled))]
    if not mc:
        ramp, others = pattern_samples(time, z, plan.integrations)
        errors = dot.pattern_errors(ramp, others, [name for name in PATTERNS if name != dot_bench.RAMP_PATTERN])
        result += [("pattern_error_lsb", dot.pattern_error_lsb(errors))]
        result += [(f"{name}_lsb", value) for name, value in errors.items()]
    result += [("monotone", dot.monotone(sampled)), ("lsb_mv", 1e3 * dot.lsb(sampled))]
    if not mc:
        points, capacitance = operating_points(spice.run_log(folder))
        transient, direct = charges(time, z, plan.full_scale(), points, capacitance)
        result += [("spread_lsb", dot.spread_lsb(sampled)),
                   ("vin_error_mv", 1e3 * vin_error(time, vin, plan.integrations)),
                   ("line_error_mv", 1e3 * line_error(time, vin, lines, plan.rising())),
                   ("charge_error_pct", charge_error_pct(transient, direct)),
                   ("charge_pc", 1e12 * transient), ("charge_dc_pc", 1e12 * direct), ("cz_pf", 1e12 * capacitance)]
    return result


def main(argv=None):
    parser = spice.post_parser(__doc__.splitlines()[0])
    parser.add_argument("--mc", action="store_true", help="the mismatch bench rather than the dot bench")
    args = parser.parse_args(argv)
    return spice.print_figures("dot_check", args.folder, lambda folder: figures(folder, args.mc),
                               (SpiceError, DotError))


if __name__ == "__main__":
    sys.exit(main())
