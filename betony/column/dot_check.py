# =============================================================================
# dot_check.py  post script of the dot-product benches
# =============================================================================
"""Reads the vectors that benches/column/dot.sp (or with --mc dotmc.sp) wrote
in $SIGNOFF_DIR, samples z at the end of every integration and prints the
endpoint-line error, the monotone flag and the unit step; for dot.sp also the
largest spread among samples of equal dot product, the distance of VIN from
its settled value at every fall of rst, and that of the sixteen rising lines
from VIN at the fall of rst after they rose together.
"""
import sys
from pathlib import Path

import numpy

from betony import spice
from betony.column import dot, dot_bench
from betony.column.dot import DotError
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


def vin_error(time, vin, integrations):
    """Largest distance of VIN at a fall of rst from its value at the operating point, V."""
    return max(abs(at(time, vin, integration.fall) - vin[0]) for integration in integrations)


def line_error(time, vin, lines, rising):
    """Largest distance of a line from VIN at the fall of rst after all rose together, V."""
    settled = at(time, vin, rising.fall)
    return max(abs(at(time, line, rising.fall) - settled) for line in lines)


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
    result = [("error_lsb", dot.error_lsb(sampled)), ("monotone", dot.monotone(sampled)),
              ("lsb_mv", 1e3 * dot.lsb(sampled))]
    if not mc:
        result += [("spread_lsb", dot.spread_lsb(sampled)),
                   ("vin_error_mv", 1e3 * vin_error(time, vin, plan.integrations)),
                   ("line_error_mv", 1e3 * line_error(time, vin, lines, plan.rising()))]
    return result


def main(argv=None):
    parser = spice.post_parser(__doc__.splitlines()[0])
    parser.add_argument("--mc", action="store_true", help="the mismatch bench rather than the dot bench")
    args = parser.parse_args(argv)
    return spice.print_figures("dot_check", args.folder, lambda folder: figures(folder, args.mc),
                               (SpiceError, DotError))


if __name__ == "__main__":
    sys.exit(main())
