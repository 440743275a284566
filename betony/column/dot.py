# =============================================================================
# dot.py  endpoint-line error of the dot product and its mismatch model
# =============================================================================
import argparse
import math
import sys

import numpy

ROWS = 16


class DotError(ValueError):
    pass


def _samples(samples):
    """Sampled voltages by dot product, checked: every product 0 to 16 once or more."""
    checked = {}
    for product, voltages in samples.items():
        if not isinstance(product, int) or not 0 <= product <= ROWS:
            raise DotError(f"dot product {product!r} lies outside 0 to {ROWS}")
        values = [float(value) for value in voltages]
        if not values or not all(math.isfinite(value) for value in values):
            raise DotError(f"dot product {product}: no sample, or one that is not a finite number")
        checked[product] = values
    missing = sorted(set(range(ROWS + 1)) - set(checked))
    if missing:
        raise DotError(f"no sample at dot products {missing}")
    return checked


def lsb(samples):
    """(V16 - V0) / 16 from the mean sample at each end, which must be positive."""
    samples = _samples(samples)
    step = (numpy.mean(samples[ROWS]) - numpy.mean(samples[0])) / ROWS
    if step <= 0:
        raise DotError(f"the unit step is {step:g} V, not positive, so z did not rise with the dot product")
    return float(step)


def error_lsb(samples):
    """Worst distance of any sample from the endpoint line, in unit steps."""
    samples = _samples(samples)
    step = lsb(samples)
    start = numpy.mean(samples[0])
    return max(abs(value - (start + product * step)) / step
               for product, values in samples.items() for value in values)


def spread_lsb(samples):
    """Largest spread between samples of equal dot product, in unit steps."""
    samples = _samples(samples)
    step = lsb(samples)
    return max(max(values) - min(values) for values in samples.values()) / step


def monotone(samples):
    """1 when the highest sample at each dot product lies below the lowest at the next."""
    samples = _samples(samples)
    return int(all(max(samples[product]) < min(samples[product + 1]) for product in range(ROWS)))


# ---- other patterns against the ramp ---------------------------------------------------

def pattern_errors(ramp, others, names):
    """Signed distance of each named pattern's sample from the ramp's own
    endpoint line, in the ramp's unit steps.

    ramp maps dot product to the all-ones ramp's sample, and others maps a
    pattern to its (dot product, sample); every name must be among them.
    """
    ends = []
    for end in (0, ROWS):
        if end not in ramp:
            raise DotError(f"the ramp has no sample at dot product {end}")
        value = float(ramp[end])
        if not math.isfinite(value):
            raise DotError(f"the ramp's sample at dot product {end} is not a finite number")
        ends.append(value)
    step = (ends[1] - ends[0]) / ROWS
    if step <= 0:
        raise DotError(f"the ramp's unit step is {step:g} V, not positive")
    if not names:
        raise DotError("no pattern to compare with the ramp")
    missing = [name for name in names if name not in others]
    if missing:
        raise DotError(f"no sample of the patterns {missing}")
    errors = {}
    for name in names:
        product, value = others[name]
        if not isinstance(product, int) or not 0 <= product <= ROWS:
            raise DotError(f"pattern {name}: dot product {product!r} lies outside 0 to {ROWS}")
        if not math.isfinite(float(value)):
            raise DotError(f"pattern {name}: the sample is not a finite number")
        errors[name] = (float(value) - (ends[0] + product * step)) / step
    return errors


def pattern_error_lsb(errors):
    """The largest distance among the patterns' signed errors."""
    if not errors:
        raise DotError("no pattern error")
    return max(abs(value) for value in errors.values())


# ---- mismatch model -----------------------------------------------------------------

def ramp_errors(sigma, draws, seed):
    """error_lsb of the all-ones pattern with 0 to 16 inputs, one value for each draw.

    Every cell's unit current is 1 + sigma * N(0, 1), and input k turns on one
    more cell, so the sampled voltage at product d is the sum of the first d.
    """
    if not sigma >= 0 or not math.isfinite(sigma):
        raise DotError(f"sigma must be a finite number at least 0, got {sigma!r}")
    generator = numpy.random.default_rng(seed)
    currents = 1 + sigma * generator.standard_normal((draws, ROWS))
    sums = numpy.concatenate([numpy.zeros((draws, 1)), numpy.cumsum(currents, axis=1)], axis=1)
    return [error_lsb({product: [sums[draw, product]] for product in range(ROWS + 1)})
            for draw in range(draws)]


def mean_plus_3sigma(values):
    values = numpy.asarray(values, float)
    if values.size < 2:
        raise DotError("mean plus 3 sigma needs at least 2 values")
    return float(values.mean() + 3 * values.std(ddof=1))


def main(argv=None):
    parser = argparse.ArgumentParser(description="dot error over mismatch from the unit-current sigma")
    parser.add_argument("sigma", type=float, nargs="+", help="unit-current sigma over mean, as a fraction")
    parser.add_argument("--draws", type=int, action="append", help="draws of the model (default 40 and 4000)")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    draws = args.draws or [40, 4000]
    print("| Sigma over mean (%) | " + " | ".join(f"Mean plus 3 sigma, {count} draws (LSB)" for count in draws) + " |")
    print("|---|" + "---|" * len(draws))
    try:
        for sigma in args.sigma:
            cells = [f"{mean_plus_3sigma(ramp_errors(sigma, count, args.seed)):.3f}" for count in draws]
            print(f"| {100 * sigma:.2f} | " + " | ".join(cells) + " |")
    except DotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
