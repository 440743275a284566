# =============================================================================
# rw_check.py  post script of the write-and-read bench
# =============================================================================
"""Reads the vectors that benches/column/rw.sp wrote in $SIGNOFF_DIR and
prints the wrong bits, or with --margins those of benches/column/margins.sp
and prints the read static noise margin and the write margin.
"""
import sys
from pathlib import Path

import numpy

from betony import spice
from betony.column import patterns
from betony.column.margins import MarginError, static_noise_margin, write_trip
from betony.spice import SpiceError


def sensed(bitline, complement):
    """The bit a sense amplifier of SENSE_MV offset reads, or None inside its offset."""
    difference = 1e3 * (bitline - complement)
    if difference > patterns.SENSE_MV:
        return 1
    if difference < -patterns.SENSE_MV:
        return 0
    return None


def wrong_bits(time, bitline, complement, reads):
    """Cells of a pattern with at least one read that differs from the written bit."""
    time = numpy.asarray(time, float)
    last = max(read.time for read in reads) * 1e-9
    if time[-1] < last:
        raise SpiceError(f"the transient ends at {time[-1]:g} s, before the last strobe at {last:g} s")
    wrong = set()
    for read in reads:
        at = read.time * 1e-9
        bit = sensed(numpy.interp(at, time, bitline), numpy.interp(at, time, complement))
        if bit != read.bit:
            wrong.add((read.pattern, read.row))
    return len(wrong)


def figures(folder, margins=False):
    folder = Path(folder)
    if not folder.is_dir():
        raise SpiceError(f"{folder}: no such run folder")
    if not margins:
        rw = spice.read_wrdata(folder / "rw.dat", 2)
        return [("errors", wrong_bits(rw.scale, *rw.columns, patterns.reads()))]
    butterfly = spice.read_wrdata(folder / "butterfly.dat", 4)
    time = numpy.asarray(butterfly.scale)
    # the bounds are widened by a part in 1e6, so that the ends of the sweep stay in
    window = (time >= patterns.BUTTERFLY[0] * 1e-9 * (1 - 1e-6)) & (time <= patterns.BUTTERFLY[1] * 1e-9 * (1 + 1e-6))
    q_forced, qb_out, qb_forced, q_out = (numpy.asarray(column)[window] for column in butterfly.columns)
    margin = static_noise_margin((q_forced, qb_out), (q_out, qb_forced))
    write = spice.read_wrdata(folder / "write.dat", 3)
    trip = write_trip(write.scale, *write.columns, patterns.WRITE_RAMP[0] * 1e-9)
    return [("snm_read_mv", 1e3 * margin), ("write_margin_mv", 1e3 * trip)]


def main(argv=None):
    parser = spice.post_parser(__doc__.splitlines()[0])
    parser.add_argument("--margins", action="store_true", help="the margin bench rather than the pattern test")
    args = parser.parse_args(argv)
    return spice.print_figures("rw_check", args.folder, lambda folder: figures(folder, args.margins),
                               (SpiceError, MarginError))


if __name__ == "__main__":
    sys.exit(main())
