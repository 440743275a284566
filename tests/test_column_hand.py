# =============================================================================
# test_column_hand.py  read-port hand figures
# =============================================================================
import math

import pytest

from betony import spice
from betony.column import hand

KIT_TEXT = """* ngspice mismatch parameters
.param sg13g2_lv_nmos_delvto_mm  = 0.0039
.param sg13g2_lv_nmos_factuo_mm  = 0.005
.param sg13g2_lv_nmos_dw_mm      = 4e-9
"""


def test_coefficients_read_from_kit_text():
    assert hand.coefficients(KIT_TEXT) == {"delvto": 0.0039, "factuo": 0.005, "dw": 4e-9}


def test_missing_coefficient_fails():
    with pytest.raises(spice.SpiceError, match="factuo"):
        hand.coefficients(KIT_TEXT.replace("factuo", "other"))


def test_sigma_by_hand():
    # 0.2/10 um: 3.9 mV / sqrt(2 um2) = 2.758 mV, times 10 per volt is 2.758 %;
    # 4 nm of 200 nm is 2 %; 0.5 % / sqrt(2) is 0.354 %
    total, threshold, width, mobility = hand.unit_sigma(0.2, 10, 10, 0.0039, 0.005, 4e-9)
    assert threshold == pytest.approx(0.02758, rel=1e-3)
    assert width == pytest.approx(0.02, rel=1e-9)
    assert mobility == pytest.approx(0.003536, rel=1e-3)
    assert total == pytest.approx(math.sqrt(0.02758 ** 2 + 0.02 ** 2 + 0.003536 ** 2), rel=1e-3)


def test_device_figures_at_tt(root, tmp_path):
    values = hand.device("tt", 0.2, 10.0, tmp_path)
    assert 0.3 < values["vgs"] < 0.4
    assert values["vgs"] - values["vth"] > 0.15
    assert values["off"] < 0.01 * hand.UNIT_CURRENT


def test_run_without_figures_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(hand.spice, "run", lambda deck, folder: "vgs = 0.35\nnot a figure\n")
    with pytest.raises(spice.SpiceError, match="printed no"):
        hand.device("tt", 0.2, 10.0, tmp_path)


def test_unknown_sizing_fails(tmp_path, capsys):
    assert hand.main([str(tmp_path / "absent.toml")]) == 1
    assert "not found" in capsys.readouterr().err
