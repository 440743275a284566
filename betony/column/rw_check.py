# =============================================================================
# rw_check.py  post script of the write-and-read bench
# =============================================================================
"""Reads the vectors that benches/column/rw.sp wrote in $SIGNOFF_DIR and
prints the wrong bits and the smallest sense margin, or with --margins those
of benches/column/margins.sp and prints the read static noise margin and the
write margin.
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
    return decided(1e3 * (bitline - complement))


def decided(difference):
    """The bit read from the pair's difference in mV, or None inside the offset."""
    if difference > patterns.SENSE_MV:
        return 1
    if difference < -patterns.SENSE_MV:
        return 0
    return None


def strobed(time, bitline, complement, reads):
    """The pair's difference in mV at every strobe, which the transient must reach."""
    time = numpy.asarray(time, float)
    last = max(read.time for read in reads) * 1e-9
    if time[-1] < last:
        raise SpiceError(f"the transient ends at {time[-1]:g} s, before the last strobe at {last:g} s")
    return [1e3 * (numpy.interp(read.time * 1e-9, time, bitline) - numpy.interp(read.time * 1e-9, time, complement))
            for read in reads]


def wrong_bits(time, bitline, complement, reads):
    """Cells of a pattern with at least one read that differs from the written bit."""
    wrong = set()
    for read, difference in zip(reads, strobed(time, bitline, complement, reads)):
        if decided(difference) != read.bit:
            wrong.add((read.pattern, read.row))
    return len(wrong)


def sense_margin(time, bitline, complement, reads):
    """Smallest distance in mV of the pair's difference from the decision level
    of SENSE_MV on the side of the written bit, over every strobe; negative
    where a read is wrong or inside the offset."""
    return min((difference if read.bit else -difference) - patterns.SENSE_MV
               for read, difference in zip(reads, strobed(time, bitline, complement, reads)))


def figures(folder, margins=False):
    folder = Path(folder)
    if not folder.is_dir():
        raise SpiceError(f"{folder}: no such run folder")
    if not margins:
        rw = spice.read_wrdata(folder / "rw.dat", 2)
        reads = patterns.reads()
        return [("errors", wrong_bits(rw.scale, *rw.columns, reads)),
                ("sense_margin_mv", sense_margin(rw.scale, *rw.columns, reads))]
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
