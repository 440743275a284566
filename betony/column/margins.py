# =============================================================================
# margins.py  static noise margin and write trip from cell sweeps
# =============================================================================
import math

import numpy


class MarginError(ValueError):
    pass


def _rotated(q, qb, name):
    """A curve in the (q, qb) plane as v over u, u rising, after a 45 degree turn."""
    q, qb = numpy.asarray(q, float), numpy.asarray(qb, float)
    if q.size < 10 or q.size != qb.size:
        raise MarginError(f"{name}: needs at least 10 points of q and qb, has {q.size} and {qb.size}")
    if not numpy.all(numpy.isfinite(q)) or not numpy.all(numpy.isfinite(qb)):
        raise MarginError(f"{name}: a point is not a finite number")
    u = (q - qb) / math.sqrt(2)
    v = (q + qb) / math.sqrt(2)
    if u[-1] < u[0]:
        u, v = u[::-1], v[::-1]
    step = numpy.diff(u)
    if numpy.any(step < 0):
        raise MarginError(f"{name}: the curve turns back on itself, so it is no inverter transfer curve")
    keep = numpy.concatenate([[True], step > 0])
    return u[keep], v[keep]


def lobes(forced_q, forced_qb, tolerance=1e-3):
    """Sides of the largest squares in the two lobes of a butterfly, in V.

    forced_q holds (q, qb) with q forced and qb the other inverter's output;
    forced_qb holds (q, qb) with qb forced. A lobe is a region closed by
    crossings of the two curves on both sides, so a cell with one crossing
    only has two lobes of side 0.
    """
    ua, va = _rotated(*forced_q, "curve with q forced")
    ub, vb = _rotated(*forced_qb, "curve with qb forced")
    low, high = max(ua[0], ub[0]), min(ua[-1], ub[-1])
    if high <= low:
        raise MarginError("the two curves do not overlap")
    grid = numpy.union1d(ua[(ua >= low) & (ua <= high)], ub[(ub >= low) & (ub <= high)])
    difference = numpy.interp(grid, ua, va) - numpy.interp(grid, ub, vb)
    sign = numpy.where(numpy.abs(difference) <= tolerance, 0, numpy.sign(difference))

    # crossings, with an end of the sweep where the curves meet within 1 mV
    # counted as one, as in a cell that holds its rails
    bounds = [0] if sign[0] == 0 else []
    previous = None
    for index, value in enumerate(sign):
        if value == 0:
            continue
        if previous is not None and value != sign[previous]:
            bounds.append(index)
        previous = index
    if sign[-1] == 0:
        bounds.append(len(sign) - 1)

    sides = {1: 0.0, -1: 0.0}
    for start, stop in zip(bounds, bounds[1:]):
        segment = difference[start:stop + 1]
        for direction in sides:
            sides[direction] = max(sides[direction], float((direction * segment).max()) / math.sqrt(2))
    return sides[1], sides[-1]


def static_noise_margin(forced_q, forced_qb):
    """The smaller lobe of the butterfly, in V."""
    return min(lobes(forced_q, forced_qb))


def write_trip(time, bitline, q, qb, start):
    """Bitline voltage at which a cell holding 1 flips, as bl falls after start.

    Returns 0 when bl has fallen to its end without flipping the cell.
    """
    time, bitline = numpy.asarray(time, float), numpy.asarray(bitline, float)
    held = numpy.asarray(q, float) - numpy.asarray(qb, float)
    if not (time.size == bitline.size == held.size) or time.size < 10:
        raise MarginError("write sweep: needs at least 10 points of time, bl, q and qb of one length")
    if not numpy.all(numpy.isfinite(numpy.concatenate([time, bitline, held]))):
        raise MarginError("write sweep: a point is not a finite number")
    after = numpy.nonzero(time >= start)[0]
    if after.size < 2:
        raise MarginError(f"write sweep: no points after the ramp starts at {start:g} s")
    first = after[0]
    if held[first] <= 0:
        raise MarginError("write sweep: the cell does not hold 1 when bl starts to fall")
    flipped = numpy.nonzero(held[first:] <= 0)[0]
    if not flipped.size:
        return 0.0
    index = first + flipped[0]
    fraction = held[index - 1] / (held[index - 1] - held[index])
    return float(bitline[index - 1] + fraction * (bitline[index] - bitline[index - 1]))
