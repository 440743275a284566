# =============================================================================
# test_spice.py  shared ngspice runs and output reading
# =============================================================================
import pytest

from betony import spice


def test_ngspice_runs_on_one_thread(tmp_path):
    result = spice.ngspice("* threads\n.control\necho threads $num_threads\n.endc\n.end\n", tmp_path, kit=False)
    assert "threads 1" in result.stdout, result.stdout + result.stderr


def test_failed_run_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        spice.run("* broken\nr1 a\n.control\nop\n.endc\n.end\n", tmp_path)


def test_bench_circuit_stops_at_control(tmp_path):
    bench = tmp_path / "b.sp"
    bench.write_text("* b.sp  title\nv1 a 0 1\n.control\nop\n.endc\n.end\n")
    assert spice.bench_circuit(bench) == "v1 a 0 1\n"
    assert spice.bench_body(bench).startswith("v1 a 0 1\n.control")


@pytest.mark.parametrize("text,match", [("v1 a 0 1\n.control\n.endc\n", "no title"), ("* title\nv1 a 0 1\n.end\n",
                                                                                       "no .control")])
def test_bench_without_title_or_control_fails(tmp_path, text, match):
    bench = tmp_path / "b.sp"
    bench.write_text(text)
    with pytest.raises(spice.SpiceError, match=match):
        spice.bench_circuit(bench)


def test_scale_width():
    assert spice.scale_width("XM1_1 d g s b sg13_lv_nmos w=7.5u l=4u ng=1", 0.5) == \
        "XM1_1 d g s b sg13_lv_nmos w=3.75u l=4u ng=1"
    with pytest.raises(spice.SpiceError, match="no width"):
        spice.scale_width("XCC_1 a b cap_cmim l=26u", 2.0)


def test_values_keep_the_last_and_figures_keep_all():
    output = "alpha = 1.0\n  Alpha = 0.5\nnoise = garbled\nrx_kohm = 2e-1\n"
    assert spice.values(output) == {"alpha": 0.5, "rx_kohm": 0.2}
    assert spice.figures(output) == {"alpha": [1.0], "Alpha": [0.5], "rx_kohm": [0.2]}


def test_bench_deck_with_own_control(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "library_lines", lambda *args: "* kit\n")
    bench = tmp_path / "b.sp"
    bench.write_text("* b.sp  title\nv1 a 0 1\n.control\nop\n.endc\n.end\n")
    deck = spice.bench_deck(bench, "cells.spice", control="tran 1n 10n\n")
    assert deck.endswith("v1 a 0 1\n.control\ntran 1n 10n\n.endc\n.end\n") and "\nop\n" not in deck
    assert spice.bench_deck(bench, "cells.spice").endswith("v1 a 0 1\n.control\nop\n.endc\n.end\n")


# ---- corners of a limits file ---------------------------------------------------------

def test_column_corners_follow_the_locked_limits(root):
    corners = spice.read_corners(root / "signoff/column.limits.toml")
    assert corners == spice.read_corners(root / "signoff/ddcc.limits.toml")
    assert corners["ss_hot"] == ("mos_ss", "cap_wcs", 125)


# ---- figures of a run's log ------------------------------------------------------------

def test_logged_figure_must_be_printed_and_finite():
    found = spice.values("iu_na = 1.0057e+02\nvin_mv = 1e999\n")
    assert spice.logged(found, "iu_na") == pytest.approx(100.57)
    with pytest.raises(spice.SpiceError, match="no 'off_in_pct = number' line"):
        spice.logged(found, "off_in_pct")
    with pytest.raises(spice.SpiceError, match="not a finite number"):
        spice.logged(found, "vin_mv")


def test_run_log_is_read_and_a_missing_one_fails(tmp_path):
    (tmp_path / "run.log").write_text("iu_na = 1\n")
    assert spice.run_log(tmp_path) == "iu_na = 1\n"
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.run_log(tmp_path / "none")
