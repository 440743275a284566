# =============================================================================
# test_dot.py  endpoint-line arithmetic and the mismatch model of the dot error
# =============================================================================
import math

import pytest

from betony.column import dot
from betony.column.dot import DotError


def line(step=0.025, start=0.4):
    return {product: [start + product * step] for product in range(17)}


def test_straight_line_has_no_error():
    samples = line()
    assert dot.lsb(samples) == pytest.approx(0.025)
    assert dot.error_lsb(samples) == pytest.approx(0, abs=1e-9)
    assert dot.monotone(samples) == 1


def test_known_worst_error():
    samples = line()
    samples[5] = [samples[5][0] + 0.3 * 0.025, samples[5][0] - 0.1 * 0.025]
    assert dot.error_lsb(samples) == pytest.approx(0.3)


@pytest.mark.parametrize("first,second", [(0.2, 0.45), (0.45, 0.2)])
def test_worst_error_in_both_orders(first, second):
    samples = line()
    samples[3] = [samples[3][0] + first * 0.025]
    samples[11] = [samples[11][0] - second * 0.025]
    assert dot.error_lsb(samples) == pytest.approx(0.45)


def test_error_just_past_half_step():
    samples = line()
    samples[8] = [samples[8][0] + 0.501 * 0.025]
    assert dot.error_lsb(samples) > 0.5


def test_spread_of_a_single_sample_is_zero():
    assert dot.spread_lsb(line()) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("first,second", [(0.1, 0.35), (0.35, 0.1)])
def test_widest_spread_in_both_orders(first, second):
    samples = line()
    samples[4] = [samples[4][0], samples[4][0] + first * 0.025]
    samples[12] = [samples[12][0] - second * 0.025, samples[12][0]]
    assert dot.spread_lsb(samples) == pytest.approx(0.35)


def test_spread_at_an_end_moves_the_line():
    # the all-zero weights read 0.43 LSB above the ramp's own zero; the mean
    # halves it, so the error is 0.215 and the spread the whole 0.43
    samples = line()
    samples[0] = [samples[0][0], samples[0][0] + 0.43 * 0.025]
    step = (samples[16][0] - (samples[0][0] + 0.43 * 0.025 / 2)) / 16
    assert dot.lsb(samples) == pytest.approx(step)
    assert dot.spread_lsb(samples) == pytest.approx(0.43 * 0.025 / step)
    assert dot.error_lsb(samples) == pytest.approx(0.43 * 0.025 / 2 / step)


def test_spread_of_garbled_samples_fails():
    samples = line()
    samples[7] = [float("nan")]
    with pytest.raises(DotError, match="finite"):
        dot.spread_lsb(samples)


@pytest.mark.parametrize("low", [0, 15])
def test_non_monotone_pair_at_each_end(low):
    samples = line()
    samples[low] = samples[low] + [samples[low + 1][0] + 0.001]
    assert dot.monotone(samples) == 0


@pytest.mark.parametrize("step", [0.0, -0.025])
def test_zero_or_negative_step_fails(step):
    with pytest.raises(DotError, match="not positive"):
        dot.error_lsb(line(step=step))


@pytest.mark.parametrize("damage,message", [
    ("missing", "no sample at dot products"),
    ("empty", "no sample"),
    ("nan", "finite"),
    ("range", "outside 0 to 16"),
])
def test_missing_or_garbled_sample_fails(damage, message):
    samples = line()
    if damage == "missing":
        del samples[7]
    elif damage == "empty":
        samples[7] = []
    elif damage == "nan":
        samples[7] = [math.nan]
    else:
        samples[17] = [1.0]
    with pytest.raises(DotError, match=message):
        dot.error_lsb(samples)


def test_model_without_mismatch_is_exact():
    assert max(dot.ramp_errors(0.0, 10, 1)) == pytest.approx(0, abs=1e-12)


def test_model_against_bridge_estimate():
    # the error at d = 8 of a 16-step bridge has sigma 2 sigma_unit in steps,
    # so the worst over the ramp lies near 3 sigma_unit on average
    errors = dot.ramp_errors(0.05, 4000, 1)
    mean = sum(errors) / len(errors)
    assert 0.12 < mean < 0.17
    assert dot.mean_plus_3sigma(errors) == pytest.approx(0.30, abs=0.02)


def test_model_scales_with_sigma():
    small = dot.mean_plus_3sigma(dot.ramp_errors(0.03, 4000, 1))
    large = dot.mean_plus_3sigma(dot.ramp_errors(0.06, 4000, 1))
    assert large / small == pytest.approx(2, rel=0.05)


def test_negative_sigma_fails():
    with pytest.raises(DotError):
        dot.ramp_errors(-0.01, 10, 1)


# ---- other patterns against the ramp's own endpoint line -------------------------------

NAMES = ["zeros", "checker_even", "single_row"]


def ramp(step=0.025, start=0.4):
    return {product: start + product * step for product in range(17)}


def others(offsets, step=0.025, start=0.4):
    """Samples of the named patterns, each off the line by its offset in steps."""
    products = {"zeros": 0, "checker_even": 8, "single_row": 1}
    return {name: (products[name], start + (products[name] + offsets.get(name, 0.0)) * step) for name in NAMES}


def test_patterns_on_the_line_have_no_error():
    errors = dot.pattern_errors(ramp(), others({}), NAMES)
    assert errors == pytest.approx({name: 0.0 for name in NAMES}, abs=1e-9)
    assert dot.pattern_error_lsb(errors) == pytest.approx(0, abs=1e-9)


def test_signed_errors_in_ramp_steps():
    errors = dot.pattern_errors(ramp(), others({"zeros": 0.43, "checker_even": -0.2}), NAMES)
    assert errors["zeros"] == pytest.approx(0.43)
    assert errors["checker_even"] == pytest.approx(-0.2)
    assert dot.pattern_error_lsb(errors) == pytest.approx(0.43)


def test_line_ignores_the_other_patterns_at_its_ends():
    # the mean at d = 0 would move the line by half the zeros pattern's offset
    samples = ramp()
    errors = dot.pattern_errors(samples, others({"zeros": 0.3}), NAMES)
    assert errors["zeros"] == pytest.approx(0.3)
    assert errors["single_row"] == pytest.approx(0, abs=1e-9)


def test_ramp_step_sets_the_unit():
    samples = ramp(step=0.02)
    errors = dot.pattern_errors(samples, others({"checker_even": 0.25}, step=0.02), NAMES)
    assert errors["checker_even"] == pytest.approx(0.25)


@pytest.mark.parametrize("first,second", [(0.2, -0.45), (-0.45, 0.2)])
def test_worst_pattern_in_both_orders(first, second):
    errors = dot.pattern_errors(ramp(), others({"zeros": first, "checker_even": second}), NAMES)
    assert dot.pattern_error_lsb(errors) == pytest.approx(0.45)


def test_pattern_just_past_half_step():
    errors = dot.pattern_errors(ramp(), others({"single_row": -0.501}), NAMES)
    assert dot.pattern_error_lsb(errors) > 0.5


@pytest.mark.parametrize("damage,message", [
    ("missing_pattern", "no sample of the patterns"),
    ("ramp_end", "no sample at dot product 16"),
    ("ramp_nan", "not a finite number"),
    ("pattern_nan", "not a finite number"),
    ("product", "outside 0 to 16"),
    ("falling", "not positive"),
    ("no_names", "no pattern"),
])
def test_missing_or_garbled_pattern_fails(damage, message):
    samples, found, names = ramp(), others({}), list(NAMES)
    if damage == "missing_pattern":
        del found["checker_even"]
    elif damage == "ramp_end":
        del samples[16]
    elif damage == "ramp_nan":
        samples[0] = math.nan
    elif damage == "pattern_nan":
        found["zeros"] = (0, math.nan)
    elif damage == "product":
        found["zeros"] = (17, 0.4)
    elif damage == "falling":
        samples = ramp(step=-0.025)
    else:
        names = []
    with pytest.raises(DotError, match=message):
        dot.pattern_errors(samples, found, names)


def test_worst_of_no_error_fails():
    with pytest.raises(DotError):
        dot.pattern_error_lsb({})
