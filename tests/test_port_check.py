# =============================================================================
# test_port_check.py  port current over the applied unit current
# =============================================================================
import pytest

from betony import spice
from betony.column import port_check
from betony.spice import SpiceError


def log(port, applied):
    return (f"No. of Data Rows : 1\niu_na = {port}\niu_applied_na = {applied}\n"
            "off_in_pct = 2.600000e-02\nvin_mv = 3.532000e+02\n")


@pytest.mark.parametrize("port,applied,ratio", [
    (100.0, 100.0, 1.0),
    (103.04, 100.0, 1.0304),
    (82.8, 80.0, 1.035),
    (123.2, 120.0, 123.2 / 120.0),
])
def test_ratio_of_equal_and_unequal_currents(port, applied, ratio):
    assert port_check.iu_ratio(log(port, applied)) == pytest.approx(ratio)


@pytest.mark.parametrize("port,applied,side", [(110.1, 100.0, "high"), (71.92, 80.0, "low")])
def test_ratio_just_past_each_bound(port, applied, side):
    ratio = port_check.iu_ratio(log(port, applied))
    if side == "high":
        assert ratio == pytest.approx(1.101) and ratio > 1.1
    else:
        assert ratio == pytest.approx(0.899) and ratio < 0.9


def test_figures_read_from_the_run_folder(tmp_path):
    (tmp_path / "run.log").write_text(log("1.236000000e+02", "1.200000000e+02"))
    assert dict(port_check.figures(tmp_path))["iu_ratio"] == pytest.approx(1.03)


@pytest.mark.parametrize("text,message", [
    ("iu_na = 1.03e+02\n", "iu_applied_na"),
    ("iu_applied_na = 1.0e+02\n", "iu_na"),
    ("iu_na = nan\niu_applied_na = 1.0e+02\n", "iu_na"),
    ("iu_na = 1.03e+02\niu_applied_na = 1e999\n", "finite"),
    ("iu_na = 1.03e+02\niu_applied_na = 0\n", "not positive"),
    ("", "iu_na"),
])
def test_missing_or_garbled_log_fails(text, message):
    with pytest.raises(SpiceError, match=message):
        port_check.iu_ratio(text)


def test_missing_log_fails(tmp_path):
    with pytest.raises(SpiceError, match="missing"):
        port_check.figures(tmp_path)
    assert port_check.main([str(tmp_path)]) == 2


def test_main_without_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert port_check.main([]) == 2


# ---- the bench on the bitcell's schematic ------------------------------------------

def test_bench_prints_the_applied_current_of_a_later_parameter(root, tmp_path):
    # a corner's parameter follows the deck's own .param, as sign-off writes it
    deck = spice.bench_deck(root / "benches/column/port.sp", "cells.spice", options="")
    deck = deck.replace("\n.control\n", "\n.param iu=80n\n.control\n", 1)
    (tmp_path / "cells.spice").write_text((root / "cells/bitcell.spice").read_text())
    result = spice.ngspice(deck, tmp_path, timeout=120)
    assert not spice.failed(result), result.stdout[-2000:]
    assert spice.values(result.stdout)["iu_applied_na"] == pytest.approx(80)
    assert port_check.iu_ratio(result.stdout) == pytest.approx(1.03, abs=0.03)
