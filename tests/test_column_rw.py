# =============================================================================
# test_column_rw.py  write-and-read schedule, margins and the bench's post script
# =============================================================================
import math

import numpy
import pytest

from betony.column import patterns, rw_check
from betony.column.margins import MarginError, lobes, static_noise_margin, write_trip
from betony.spice import SpiceError


# ---- patterns and decks ------------------------------------------------------------

def test_committed_decks_are_current(root):
    assert (root / "benches/column/rw.sp").read_text() == patterns.deck()
    assert (root / "benches/column/margins.sp").read_text() == patterns.margin_deck()


def test_eight_patterns_of_sixteen_bits():
    assert len(patterns.PATTERNS) == 8
    assert len({tuple(patterns.bits(name)) for name in patterns.PATTERNS}) == 8
    assert patterns.bits("checker_even") == [1 - patterns.bits("checker_odd")[row] for row in range(16)]
    assert sum(patterns.bits("single_row")) == 1


def test_every_row_written_then_read():
    operations = patterns.operations()
    for name in patterns.PATTERNS:
        mine = [operation for pattern, operation in operations if pattern == name]
        writes = [operation.row for operation in mine if operation.kind == "write"]
        reads = [operation.row for operation in mine if operation.kind == "read"]
        assert writes == list(range(16)) and sorted(set(reads)) == list(range(16))
        assert max(operation.start for operation in mine if operation.kind == "write") < \
            min(operation.start for operation in mine if operation.kind == "read")


def test_word_line_high_only_in_its_slots():
    word, _, _, enable = patterns.waves()
    for row, wave in enumerate(word):
        times = [time for time, _ in wave.points]
        assert times == sorted(times) and len(set(times)) == len(times)
        highs = [time for time, level in wave.points if level == 1]
        starts = [operation.start for _, operation in patterns.operations() if operation.row == row]
        assert all(any(start <= time <= start + patterns.SLOT for start in starts) for time in highs)
    assert [level for _, level in enable.points][:1] == [1]


def test_strobe_inside_read_word_pulse():
    assert patterns.READ_WORD[0] < patterns.STROBE < patterns.READ_WORD[1]
    assert patterns.PRECHARGE_END < patterns.READ_WORD[0]


def test_garbled_pattern_fails(monkeypatch):
    monkeypatch.setitem(patterns.PATTERNS, "random", "10110011100011")
    with pytest.raises(ValueError, match="16 bits"):
        patterns.bits("random")


# ---- read-back comparison -----------------------------------------------------------

def bitlines(reads, flip=()):
    """Bitline pair sampled around each strobe, reading the written bits except at flip."""
    time, bitline, complement = [], [], []
    for index, read in enumerate(reads):
        bit = 1 - read.bit if index in flip else read.bit
        for offset in (-0.5, 0.5):
            time.append((read.time + offset) * 1e-9)
            bitline.append(1.2 if bit else 0.9)
            complement.append(0.9 if bit else 1.2)
    return time, bitline, complement


def test_clean_read_back_has_no_error():
    reads = patterns.reads()
    assert rw_check.wrong_bits(*bitlines(reads), reads) == 0


def test_each_wrong_read_counts_once():
    reads = patterns.reads()
    assert rw_check.wrong_bits(*bitlines(reads, flip={0, 5, 40}), reads) == 3


@pytest.mark.parametrize("difference,bit", [(0.051, 1), (0.049, None), (-0.049, None), (-0.051, 0)])
def test_sense_offset_edges(difference, bit):
    assert rw_check.sensed(0.6 + difference, 0.6) == bit


def test_sense_margin_of_a_clean_read_back():
    reads = patterns.reads()
    assert rw_check.sense_margin(*bitlines(reads), reads) == pytest.approx(250)


@pytest.mark.parametrize("weak", [0, -1])
def test_sense_margin_is_the_weakest_read_in_either_place(weak):
    reads = patterns.reads()
    time, bitline, complement = bitlines(reads)
    index = weak % len(reads)
    # the weak read's pair lies 120 mV apart, on the side of its bit
    for point in (2 * index, 2 * index + 1):
        high, low = (bitline, complement) if reads[index].bit else (complement, bitline)
        high[point], low[point] = 1.2, 1.08
    assert rw_check.sense_margin(time, bitline, complement, reads) == pytest.approx(70)


@pytest.mark.parametrize("difference,margin", [(0.0505, 0.5), (0.0495, -0.5), (-0.3, -350)])
def test_sense_margin_just_past_the_offset_and_wrong(difference, margin):
    read = patterns.Read(5.0, "ones", 0, 1)
    time = [4e-9, 6e-9]
    assert rw_check.sense_margin(time, [0.6 + difference] * 2, [0.6] * 2, [read]) == pytest.approx(margin)


def test_transient_ending_before_last_strobe_fails():
    reads = patterns.reads()
    time, bitline, complement = bitlines(reads[:-1])
    with pytest.raises(SpiceError, match="before the last strobe"):
        rw_check.wrong_bits(time, bitline, complement, reads)


# ---- butterfly --------------------------------------------------------------------------

def inverter(x, threshold, gain=40, vdd=1.0):
    return vdd / (1 + numpy.exp(numpy.clip(gain * (x - threshold), -50, 50)))


def butterfly(threshold_q, threshold_qb, points=2001, gain=40):
    """Two steep inverters: qb = f(q) with its trip at threshold_q, q = g(qb) with threshold_qb."""
    sweep = numpy.linspace(0, 1, points)
    return (sweep, inverter(sweep, threshold_q, gain)), (inverter(sweep, threshold_qb, gain), sweep)


def test_symmetric_butterfly_equal_lobes():
    first, second = lobes(*butterfly(0.5, 0.5))
    assert first == pytest.approx(second, rel=1e-3)
    assert 0.3 < first < 0.5


@pytest.mark.parametrize("order", ["low first", "low second"])
def test_smaller_lobe_in_both_orders(order):
    # moving one trip point off mid-supply shrinks one lobe and grows the other
    low, high = 0.4, 0.5
    curves = butterfly(low, high) if order == "low first" else butterfly(high, low)
    first, second = lobes(*curves)
    assert first != pytest.approx(second, rel=0.05)
    assert static_noise_margin(*curves) == pytest.approx(min(first, second))
    assert static_noise_margin(*curves) < static_noise_margin(*butterfly(0.5, 0.5))


def test_near_ideal_inverters():
    # steps at 0.4 and 0.5 of the supply leave squares of 0.4 and 0.5
    first, second = lobes(*butterfly(0.4, 0.5, points=20001, gain=2000))
    assert sorted([first, second]) == pytest.approx([0.4, 0.5], abs=0.005)


def test_monostable_cell_has_no_margin():
    # a curve that never crosses back leaves one lobe only
    sweep = numpy.linspace(0, 1, 2001)
    forced_q = (sweep, 0.95 - 0.9 * sweep)
    forced_qb = (0.9 - 0.9 * sweep, sweep)
    assert static_noise_margin(forced_q, forced_qb) == 0


@pytest.mark.parametrize("case,message", [
    ("short", "at least 10 points"),
    ("nan", "not a finite number"),
    ("folded", "turns back"),
])
def test_garbled_butterfly_fails(case, message):
    (q, qb), other = butterfly(0.5, 0.5)
    if case == "short":
        q, qb = q[:5], qb[:5]
    elif case == "nan":
        qb = qb.copy()
        qb[100] = math.nan
    else:
        q = numpy.concatenate([q, q[::-1]])
        qb = numpy.concatenate([qb, qb[::-1] + 0.01])
    with pytest.raises(MarginError, match=message):
        lobes((q, qb), other)


# ---- write trip ----------------------------------------------------------------------

def ramp(trip, points=1001, start=0.1):
    time = numpy.linspace(0, 1, points)
    bitline = numpy.where(time < start, 1.2, 1.2 * (1 - (time - start) / (1 - start)))
    q = numpy.where(bitline > trip, 1.2, 0.0)
    return time, bitline, q, 1.2 - q, start


def test_trip_at_known_bitline_level():
    assert write_trip(*ramp(0.4)) == pytest.approx(0.4, abs=0.002)


def test_trip_just_past_and_before_a_level():
    assert write_trip(*ramp(0.401)) > 0.4 > write_trip(*ramp(0.399))


def test_cell_that_never_flips_has_no_margin():
    time, bitline, _, _, start = ramp(0.4)
    assert write_trip(time, bitline, numpy.full(time.size, 1.2), numpy.zeros(time.size), start) == 0


@pytest.mark.parametrize("case,message", [
    ("lost", "does not hold 1"),
    ("late", "no points after"),
    ("short", "at least 10 points"),
    ("nan", "not a finite number"),
])
def test_garbled_write_sweep_fails(case, message):
    time, bitline, q, qb, start = ramp(0.4)
    if case == "lost":
        q, qb = qb, q
    elif case == "late":
        start = 2.0
    elif case == "short":
        time = time[:5]
    else:
        bitline = bitline.copy()
        bitline[3] = math.inf
    with pytest.raises(MarginError, match=message):
        write_trip(time, bitline, q, qb, start)


# ---- post script ------------------------------------------------------------------------

def write_table(path, scale, *columns):
    path.write_text("".join(" ".join(f" {scale[index]:.9e} {column[index]:.9e}" for column in columns) + "\n"
                            for index in range(len(scale))))


def test_post_script_prints_figures(tmp_path, capsys):
    reads = patterns.reads()
    write_table(tmp_path / "rw.dat", *bitlines(reads, flip={7}))
    sweep = numpy.linspace(0, 1.2, 401)
    time = numpy.linspace(patterns.BUTTERFLY[0], patterns.BUTTERFLY[1], 401) * 1e-9
    write_table(tmp_path / "butterfly.dat", time, sweep, inverter(sweep, 0.6, vdd=1.2), sweep,
                inverter(sweep, 0.6, vdd=1.2))
    time, bitline, q, qb, _ = ramp(0.4)
    write_table(tmp_path / "write.dat", time * 1e-6 + patterns.WRITE_RAMP[0] * 1e-9 - 1e-8, bitline, q, qb)
    assert rw_check.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed == {"errors": "1", "sense_margin_mv": "-350"}
    assert rw_check.main([str(tmp_path), "--margins"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"snm_read_mv", "write_margin_mv"}
    assert 300 < float(printed["snm_read_mv"]) < 600
    assert float(printed["write_margin_mv"]) == pytest.approx(400, abs=5)


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_post_script_fails_on_bad_output(tmp_path, capsys, damage):
    if damage == "garbled":
        (tmp_path / "rw.dat").write_text("0 1.2 0 0.9\nnot numbers\n")
    assert rw_check.main([str(tmp_path)]) == 2
    assert "rw_check:" in capsys.readouterr().err


def test_post_script_without_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert rw_check.main([]) == 2
