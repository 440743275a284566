# =============================================================================
# test_dot_bench.py  dot-product schedules, decks and their post script
# =============================================================================
import numpy
import pytest

from betony.column import dot_bench, dot_check
from betony.column.dot import DotError
from betony.column.dot_bench import INTEGRATE, RESET, ROWS, schedule
from betony.spice import SpiceError


def test_committed_decks_are_current(root):
    assert dot_bench.main(["--dot", str(root / "benches/column/dot.sp"),
                           "--dotmc", str(root / "benches/column/dotmc.sp"), "--check"]) == 0


def test_changed_deck_is_found(root, tmp_path):
    changed = tmp_path / "dot.sp"
    changed.write_text((root / "benches/column/dot.sp").read_text().replace("reltol=1e-4", "reltol=1e-3"))
    assert dot_bench.main(["--dot", str(changed), "--dotmc", str(root / "benches/column/dotmc.sp"), "--check"]) == 1


def test_short_form_products():
    plan = schedule(short=True)
    products = sorted(integration.product for integration in plan.integrations)
    # 0 to 16 on the ones pattern, and one all-one vector on each of the other seven
    assert len(plan.integrations) == ROWS + 1 + 7
    assert set(products) == set(range(ROWS + 1))
    others = {i.pattern: i.product for i in plan.integrations if i.pattern != "ones"}
    assert others == {"zeros": 0, "checker_even": 8, "checker_odd": 8, "upper_half": 8,
                      "lower_half": 8, "single_row": 1, "random": 9}
    assert [start for start, _ in plan.writes] == sorted(start for start, _ in plan.writes)
    assert len(plan.writes) == 8


def test_mismatch_form_is_the_ramp_alone():
    plan = schedule(short=False)
    assert [i.product for i in plan.integrations] == dot_bench.RAMP
    assert plan.writes == [] and plan.hold is None
    assert plan.stop == plan.integrations[-1].sample


def test_inputs_switch_at_the_start_of_a_half_microsecond_reset():
    for integration in schedule().integrations:
        assert integration.fall - integration.start == pytest.approx(500)
        assert integration.sample - integration.fall == pytest.approx(1000)


def test_sixteen_lines_rise_together_once():
    plan = schedule()
    rising = plan.rising()
    assert rising.product == ROWS and all(rising.inputs)
    before = plan.integrations[plan.integrations.index(rising) - 1]
    assert not any(before.inputs)


def test_full_scale_read_is_the_operating_point_state():
    plan = schedule()
    full = plan.full_scale()
    assert full.pattern == "ones" and all(full.inputs) and full.product == ROWS
    assert full == plan.rising()
    deck = dot_bench.dot_deck()
    assert f"meas tran z_start find v(z) at={full.fall:g}n" in deck
    assert f"meas tran z_end find v(z) at={full.sample:g}n" in deck
    for point in dot_bench.CHARGE_POINTS:
        assert f"alter vrst dc = $vrst_{point}\nop\n" in deck


def test_no_full_scale_read_fails():
    plan = schedule()
    partial = dot_bench.Schedule(plan.writes, [i for i in plan.integrations if i.product != ROWS], plan.hold, plan.stop)
    with pytest.raises(ValueError, match="every input on"):
        partial.full_scale()


def test_no_rising_integration_fails():
    plan = schedule()
    flat = dot_bench.Schedule(plan.writes, [i for i in plan.integrations if i.product != 0], plan.hold, plan.stop)
    with pytest.raises(ValueError, match="sixteen lines"):
        flat.rising()


# ---- post script on hand-made vectors ------------------------------------------------

def write_log(folder, capacitance=4e-12, currents=(1.6e-6, 1.6e-6, 1.6e-6), levels=(0.4, 0.6, 0.8), drop=()):
    """An ngspice log with the operating points of the charge check, without the lines named in drop."""
    values = [("charge_c", capacitance)]
    for point, level, current in zip(dot_bench.CHARGE_POINTS, levels, currents):
        values += [(f"charge_z_{point}", level), (f"charge_i_{point}", current)]
    lines = ["No. of Data Rows : 1"] + [f"{name} = {value:.10e}" for name, value in values if name not in drop]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def write_dot(folder, plan, step=0.025, bump=None, vin_step=None, line_gap=0.0, name="dot.dat", mc=False,
              pattern_bump=None):
    """A wrdata file with z on a straight line of the given step at every sample,
    and beside it a log whose column current matches the full-scale read's charge on 4 pF."""
    if not mc:
        write_log(folder, currents=(4e-12 * ROWS * step / 1e-6,) * 3)
    times = sorted({0.0} | {t for i in plan.integrations for t in (i.start, i.fall, i.sample)} | {plan.stop})
    z_at = {i.sample: 0.4 + i.product * step + (bump if bump and i.product == 5 else 0)
            + (pattern_bump[1] * step if pattern_bump and i.pattern == pattern_bump[0] else 0)
            for i in plan.integrations}
    rows = []
    for t in times:
        z = z_at.get(t, 0.4)
        vin = 0.35 + (vin_step if vin_step and t > 0 else 0)
        values = [t * 1e-9, z] if mc else [t * 1e-9, z, vin] + [vin - line_gap] * ROWS
        rows.append(values)
    lines = []
    for values in rows:
        scale, *vectors = values
        lines.append(" ".join(f"{scale:.12e} {value:.12e}" for value in vectors))
    (folder / name).write_text("\n".join(lines) + "\n")


def test_post_script_on_a_straight_line(tmp_path):
    write_dot(tmp_path, schedule())
    figures = dict(dot_check.figures(tmp_path))
    assert figures["error_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["monotone"] == 1
    assert figures["lsb_mv"] == pytest.approx(25)
    assert figures["spread_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["vin_error_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["line_error_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["pattern_error_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["zeros_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["charge_error_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["charge_pc"] == pytest.approx(1.6)
    assert figures["cz_pf"] == pytest.approx(4)
    names = [name for name, _ in dot_check.figures(tmp_path)]
    assert names.index("pattern_error_lsb") == names.index("error_lsb") + 1


@pytest.mark.parametrize("pattern,offset", [("zeros", 0.43), ("random", -0.3)])
def test_post_script_pattern_against_the_ramp(tmp_path, pattern, offset):
    write_dot(tmp_path, schedule(), pattern_bump=(pattern, offset))
    figures = dict(dot_check.figures(tmp_path))
    assert figures[f"{pattern}_lsb"] == pytest.approx(offset, rel=1e-6)
    assert figures["pattern_error_lsb"] == pytest.approx(abs(offset), rel=1e-6)
    # the endpoint line of error_lsb takes the mean at each end and the ramp's own does not
    if pattern == "zeros":
        assert figures["error_lsb"] < figures["pattern_error_lsb"]


def test_post_script_known_error(tmp_path):
    write_dot(tmp_path, schedule(), bump=0.4 * 0.025, vin_step=0.002, line_gap=0.0015)
    figures = dict(dot_check.figures(tmp_path))
    assert figures["error_lsb"] == pytest.approx(0.4, rel=1e-6)
    assert figures["spread_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["vin_error_mv"] == pytest.approx(2.0, rel=1e-6)
    assert figures["line_error_mv"] == pytest.approx(1.5, rel=1e-6)


def test_post_script_mismatch_form(tmp_path):
    write_dot(tmp_path, schedule(short=False), bump=0.6 * 0.025, name="dotmc.dat", mc=True)
    figures = dict(dot_check.figures(tmp_path, mc=True))
    assert figures["error_lsb"] == pytest.approx(0.6, rel=1e-6)
    assert "vin_error_mv" not in figures
    assert "spread_lsb" not in figures
    assert "pattern_error_lsb" not in figures and "charge_error_pct" not in figures


def test_falling_z_fails(tmp_path):
    write_dot(tmp_path, schedule(), step=-0.025)
    with pytest.raises(DotError, match="not positive"):
        dot_check.figures(tmp_path)


def test_short_transient_fails(tmp_path):
    plan = schedule()
    write_dot(tmp_path, plan)
    text = (tmp_path / "dot.dat").read_text().splitlines()
    (tmp_path / "dot.dat").write_text("\n".join(text[: len(text) // 2]) + "\n")
    with pytest.raises(SpiceError, match="transient spans"):
        dot_check.figures(tmp_path)


@pytest.mark.parametrize("damage", ["missing", "garbled", "columns"])
def test_missing_or_garbled_vectors_fail(tmp_path, damage):
    write_dot(tmp_path, schedule())
    path = tmp_path / "dot.dat"
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_text(path.read_text().replace("e-", "x-", 1))
    else:
        path.write_text("\n".join(" ".join(line.split()[:4]) for line in path.read_text().splitlines()) + "\n")
    with pytest.raises(SpiceError):
        dot_check.figures(tmp_path)


# ---- charge of the full-scale read ------------------------------------------------------

def ramp_of_z(start=0.4, end=0.8, count=41):
    """Time in s and z of the full-scale read, z rising in a straight line."""
    full = schedule().full_scale()
    time = numpy.linspace(full.fall, full.sample, count) * 1e-9
    return time, numpy.linspace(start, end, count), full


def test_charge_of_a_falling_current():
    # a current linear in z, with z linear in time, averages to its mean over the ends
    time, z, full = ramp_of_z()
    transient, direct = dot_check.charges(time, z, full, [(0.4, 1.8e-6), (0.6, 1.7e-6), (0.8, 1.6e-6)], 4e-12)
    assert transient == pytest.approx(1.6e-12)
    assert direct == pytest.approx(1.7e-12)


def test_current_between_and_beyond_the_points():
    points = [(0.45, 1.8e-6), (0.6, 1.7e-6), (0.75, 1.5e-6)]
    current = dot_check.column_current(points[::-1], [0.4, 0.525, 0.6, 0.675, 0.8])
    assert current == pytest.approx([1.8e-6 + 0.05 / 0.15 * 0.1e-6, 1.75e-6, 1.7e-6, 1.6e-6,
                                     1.5e-6 - 0.05 / 0.15 * 0.2e-6])


def test_operating_points_read_from_the_log(tmp_path):
    write_log(tmp_path, capacitance=4.3e-12, currents=(1.72e-6, 1.6e-6, 1.48e-6), levels=(0.41, 0.6, 0.8))
    points, capacitance = dot_check.operating_points((tmp_path / "run.log").read_text())
    assert numpy.array(points) == pytest.approx(numpy.array([(0.41, 1.72e-6), (0.6, 1.6e-6), (0.8, 1.48e-6)]))
    assert capacitance == pytest.approx(4.3e-12)


@pytest.mark.parametrize("factor", [1.01, 1 / 1.01])
def test_charge_error_in_both_orders(factor):
    direct = 1.6e-12
    expected = 100 * abs(factor - 1)
    assert dot_check.charge_error_pct(direct * factor, direct) == pytest.approx(expected)
    assert dot_check.charge_error_pct(direct, direct) == 0


def test_charge_error_just_past_one_percent(tmp_path):
    plan = schedule()
    write_dot(tmp_path, plan)
    write_log(tmp_path, currents=(1.6e-6 / 1.01001,) * 3)
    assert dict(dot_check.figures(tmp_path))["charge_error_pct"] > 1


@pytest.mark.parametrize("points,capacitance,message", [
    ([(0.4, 1.6e-6), (0.4, 1.5e-6)], 4e-12, "distinct levels"),
    ([(0.4, 1.6e-6)], 4e-12, "distinct levels"),
    ([(0.4, 1.6e-6), (0.8, -1e-9)], 4e-12, "not positive"),
    ([(0.4, 1.6e-6), (0.8, 1.5e-6)], 0.0, "capacitance"),
])
def test_unfit_operating_points_fail(points, capacitance, message):
    time, z, full = ramp_of_z()
    with pytest.raises(DotError, match=message):
        dot_check.charges(time, z, full, points, capacitance)


@pytest.mark.parametrize("transient,direct", [(1.6e-12, 0.0), (1.6e-12, float("nan")), (float("inf"), 1.6e-12)])
def test_charge_error_of_unfit_charges_fails(transient, direct):
    with pytest.raises(DotError):
        dot_check.charge_error_pct(transient, direct)


@pytest.mark.parametrize("damage", ["missing_line", "garbled_line", "huge", "no_log"])
def test_missing_or_garbled_operating_points_fail(tmp_path, damage):
    write_dot(tmp_path, schedule())
    log = tmp_path / "run.log"
    if damage == "missing_line":
        write_log(tmp_path, drop=("charge_i_middle",))
    elif damage == "garbled_line":
        log.write_text(log.read_text().replace("charge_c = ", "charge_c = x"))
    elif damage == "huge":
        log.write_text(log.read_text() + "charge_z_end = 1e999\n")
    else:
        log.unlink()
    with pytest.raises(SpiceError):
        dot_check.figures(tmp_path)


def test_main_without_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert dot_check.main([]) == 2


def test_sampling_reads_z_at_rst_rise():
    plan = schedule(short=False)
    time = numpy.array([0.0, plan.stop * 1e-9])
    z = numpy.array([0.0, 1.0])
    first = plan.integrations[0]
    got = dot_check.samples(time, z, [first])[first.product][0]
    assert got == pytest.approx((RESET + INTEGRATE + first.start) / plan.stop)


def rises(wave, start, stop):
    """Times at which a wave starts to rise within [start, stop)."""
    points = wave.points
    return [time for (time, level), (_, after) in zip(points, points[1:])
            if level == 0 and after == 1 and start <= time < stop]


def test_writes_store_each_pattern():
    """Every row is cleared with bl low, then rows holding 1 are set with bl high."""
    plan = schedule()
    word, bitline, complement, _, _ = dot_bench.waves(plan)

    def level(wave, time):
        return [value for point, value in wave.points if point <= time][-1]

    for start, pattern in plan.writes:
        stop = start + dot_bench.WRITE_STEPS * dot_bench.SLOT
        for row, weight in enumerate(dot_bench.bits(pattern)):
            times = rises(word[row], start, stop)
            assert len(times) == 1 + weight
            stored = None
            for time in times:
                high = time + dot_bench.EDGE
                assert level(bitline, high) != level(complement, high)
                stored = level(bitline, high)
            assert stored == weight, (pattern, row)
