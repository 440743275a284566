# =============================================================================
# test_ddcc_benches.py  DDCC bench arithmetic on ideal stand-in cells
# =============================================================================
import math

import pytest

from betony import spice
from conftest import stand_in

BENCHES = ("op", "dc", "ac", "noise", "track", "rz", "bw_z", "cx")
KT4 = 4 * 1.380649e-23 * 300.15


def run_bench(root, folder, bench, cells, after=""):
    body = spice.bench_body(root / f"benches/ddcc/{bench}.sp")
    if after:
        # a parameter set after the deck, as signoff's --at writes it
        body = body.replace("\n.end\n", f"\n{after}\n.end\n")
    deck = f"* {bench} bench test\n.option reltol=1e-5\n.temp 27\n.param vdd=1.2\n.include cells.spice\n{body}"
    (folder / "cells.spice").write_text(cells)
    result = spice.ngspice(deck, folder, timeout=120, kit=False, env={"PATH": "/usr/bin:/bin:/usr/local/bin"})
    return result.returncode, spice.figures(result.stdout), result.stdout + result.stderr


def test_every_bench_has_title_and_supply(root):
    for bench in BENCHES:
        text = (root / f"benches/ddcc/{bench}.sp").read_text()
        assert text.startswith(f"* {bench}.sp"), bench
        assert "{vdd}" in text and "vz     z 0 0.6" in text
        assert ".param ibias = 1u" in text and "ibias  vdd ibias {ibias}" in text


def test_op_counts_bias_current(root, tmp_path):
    code, figures, output = run_bench(root, tmp_path, "op", stand_in(isup=10e-6))
    assert code == 0, output
    assert figures["idd_ua"] == [pytest.approx(11.0, rel=1e-4)]


@pytest.mark.parametrize("ibias,idd", [("0.8u", 10.8), ("1.2u", 11.2)])
def test_op_bias_current_is_a_parameter(root, tmp_path, ibias, idd):
    code, figures, output = run_bench(root, tmp_path, "op", stand_in(isup=10e-6), after=f".param ibias={ibias}")
    assert code == 0, output
    assert figures["idd_ua"] == [pytest.approx(idd, rel=1e-4)]


@pytest.mark.parametrize("alpha", [0.97, 1.04, -1.0])
def test_dc_alpha_at_six_currents(root, tmp_path, alpha):
    code, figures, output = run_bench(root, tmp_path, "dc", stand_in(alpha=alpha))
    assert code == 0, output
    assert figures["alpha"] == [pytest.approx(alpha, rel=1e-4)] * 6


@pytest.mark.parametrize("offset", [5e-9, -5e-9])
def test_dc_offset_magnitude(root, tmp_path, offset):
    code, figures, output = run_bench(root, tmp_path, "dc", stand_in(ioff=offset))
    assert code == 0, output
    assert figures["iz_offset_na"] == [pytest.approx(5.0, rel=1e-3)]


def test_dc_rx_is_series_resistance(root, tmp_path):
    code, figures, output = run_bench(root, tmp_path, "dc", stand_in(rx=2e3, rnoise=500))
    assert code == 0, output
    assert figures["rx_kohm"] == [pytest.approx(2.5, rel=1e-4)]


def test_ac_first_order_pole(root, tmp_path):
    cells = stand_in(q=0.5)
    code, figures, output = run_bench(root, tmp_path, "ac", cells)
    assert code == 0, output
    # two coincident real poles at 2 MHz fall by 3 dB at 2 MHz x sqrt(sqrt(2) - 1)
    assert figures["bw_x_mhz"] == [pytest.approx(2 * math.sqrt(math.sqrt(2) - 1), rel=0.02)]
    assert len(figures["peaking_db"]) == 6
    assert max(figures["peaking_db"]) < 0.01


def test_ac_resonant_peak(root, tmp_path):
    code, figures, output = run_bench(root, tmp_path, "ac", stand_in(q=2.0))
    assert code == 0, output
    peak_db = 20 * math.log10(2.0 / math.sqrt(1 - 1 / 16))
    assert figures["peaking_db"] == [pytest.approx(peak_db, abs=0.05)] * 6
    # the -3 dB point of a Q = 2 section lies at 1.4845 f0
    assert figures["bw_x_mhz"] == [pytest.approx(2 * 1.4845, rel=0.02)]


def test_ac_load_is_applied(root, tmp_path):
    code, figures, output = run_bench(root, tmp_path, "ac", stand_in(q=2.0, rx=100e3))
    assert code == 0, output
    light, heavy = figures["peaking_db"][:3], figures["peaking_db"][3:]
    assert light[0] == pytest.approx(light[2], abs=1e-6) and heavy[0] == pytest.approx(heavy[2], abs=1e-6)
    assert abs(light[0] - heavy[0]) > 1.0


def test_noise_of_series_resistor(root, tmp_path):
    code, figures, output = run_bench(root, tmp_path, "noise", stand_in(rnoise=100e3, rx=1.0))
    assert code == 0, output
    assert figures["vn_y1_nv"] == [pytest.approx(1e9 * math.sqrt(KT4 * 100e3), rel=0.01)]


def test_current_noise_referred_through_alpha(root, tmp_path):
    code, figures, output = run_bench(root, tmp_path, "noise", stand_in(rz=1e6, alpha=0.97, rx=1.0))
    assert code == 0, output
    assert figures["in_x_pa"] == [pytest.approx(1e12 * math.sqrt(KT4 / 1e6) / 0.97, rel=0.01)]


@pytest.mark.parametrize("first,second", [(1.0, 0.5), (0.5, 1.0)])
def test_track_picks_worst_sweep(root, tmp_path, first, second):
    error = f"{first}*(v(y1)-0.6)*(v(y1)-0.6) + {second}*(v(y2)-0.6)*(v(y2)-0.6)"
    code, figures, output = run_bench(root, tmp_path, "track", stand_in(error=error))
    assert code == 0, output
    assert figures["err_mv"] == [pytest.approx(2.5, rel=1e-3)]
    assert figures["err_wide_mv"] == [pytest.approx(10.0, rel=1e-3)]


def test_track_offset_magnitude(root, tmp_path):
    code, figures, output = run_bench(root, tmp_path, "track", stand_in(error="-3m"))
    assert code == 0, output
    assert figures["err_mv"] == [pytest.approx(3.0, rel=1e-3)]
    assert figures["err_wide_mv"] == [pytest.approx(3.0, rel=1e-3)]


def test_rz_slope(root, tmp_path):
    code, figures, output = run_bench(root, tmp_path, "rz", stand_in(rz=2e6))
    assert code == 0, output
    assert figures["rz_mohm"] == [pytest.approx(2.0, rel=1e-3)]


@pytest.mark.parametrize("alpha", [1.0, 0.5])
def test_bw_z_pole_of_rx_and_load(root, tmp_path, alpha):
    # IX divides between the 2 pF load and RX, so IZ/IX falls 3 dB at 1 / (2 pi RX 2 pF)
    code, figures, output = run_bench(root, tmp_path, "bw_z", stand_in(rx=10e3, alpha=alpha))
    assert code == 0, output
    assert figures["bw_z_mhz"] == [pytest.approx(1e-6 / (2 * math.pi * 10e3 * 2e-12), rel=0.02)]


def test_bw_z_beyond_the_sweep_gives_no_figure(root, tmp_path):
    code, figures, output = run_bench(root, tmp_path, "bw_z", stand_in(rx=1.0))
    assert "bw_z_mhz" not in figures


@pytest.mark.parametrize("bench", BENCHES)
def test_missing_cell_gives_no_figure(root, tmp_path, bench):
    code, figures, output = run_bench(root, tmp_path, bench, "* no cells\n")
    assert code != 0 or not figures


# ---- capacitance inside X ------------------------------------------------------------

@pytest.mark.parametrize("cx", [2e-12, 5e-12])
def test_cx_reads_the_capacitance_on_x(root, tmp_path, cx):
    code, figures, output = run_bench(root, tmp_path, "cx", stand_in(cx=cx))
    assert code == 0, output
    wcr = 2 * math.pi * 200e3 * 159e3 * cx
    assert figures["cx_pf"] == [pytest.approx(cx * 1e12, rel=1e-3)]
    assert figures["iz_ix_mag"] == [pytest.approx(math.hypot(1, wcr), rel=1e-3)]
    assert figures["iz_ix_deg"] == [pytest.approx(math.degrees(math.atan(wcr)), rel=1e-3)]


def test_cx_without_capacitance_reads_unity(root, tmp_path):
    code, figures, output = run_bench(root, tmp_path, "cx", stand_in())
    assert code == 0, output
    assert abs(figures["cx_pf"][0]) < 1e-3
    assert figures["iz_ix_mag"] == [pytest.approx(1.0, rel=1e-3)]


def test_cx_of_an_inverted_z_reads_negative(root, tmp_path):
    """Z sinking what X sources turns the ratio by 180 degrees and the capacitance's sign."""
    code, figures, output = run_bench(root, tmp_path, "cx", stand_in(cx=2e-12, alpha=-1.0))
    assert code == 0, output
    assert figures["cx_pf"] == [pytest.approx(-2.0, rel=1e-3)]
    assert abs(figures["iz_ix_deg"][0]) > 90
