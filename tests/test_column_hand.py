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


# ---- series gates and sizes ------------------------------------------------------------

def test_series_gates_average_every_term():
    # four gates of 0.2/2.5 um have the area of one 0.2/10 um gate, and the
    # width term of one gate, 2 %, falls to 1 %
    total, threshold, width, mobility = hand.unit_sigma(0.2, 2.5, 10, 0.0039, 0.005, 4e-9, series=4)
    assert threshold == pytest.approx(0.02758, rel=1e-3)
    assert width == pytest.approx(0.01, rel=1e-9)
    assert mobility == pytest.approx(0.003536, rel=1e-3)


def test_chain_runs_from_drain_to_ground():
    lines = [line.split() for line in hand.chain(0.2, 0.5, 3).splitlines()]
    assert [line[1:4] for line in lines] == [["d", "g", "n1"], ["n1", "g", "n2"], ["n2", "g", "0"]]
    assert hand.chain(0.2, 10, 1).split()[1:4] == ["d", "g", "0"]


@pytest.mark.parametrize("text, size", [("16x0.2/0.5", (16, 0.2, 0.5)), ("1x0.2/10", (1, 0.2, 10.0)),
                                        ("20 x 0.2/0.3", (20, 0.2, 0.3))])
def test_size_read(text, size):
    assert hand.size_of(text) == size


@pytest.mark.parametrize("text", ["0x0.2/0.5", "16x0/0.5", "16x0.2", "0.2/10", "x0.2/0.5", ""])
def test_garbled_size_fails(text):
    with pytest.raises(hand.ParameterError):
        hand.size_of(text)


def test_unit_current_from_the_iu_parameter(tmp_path):
    path = tmp_path / "corners.toml"
    path.write_text('[[corner]]\nname = "low"\nprocess = "tt"\ntemp = 27\nparams = { iu = "80n" }\n\n'
                    '[[corner]]\nname = "base"\nprocess = "tt"\ntemp = 27\n')
    assert hand.unit_currents(path) == {"low": pytest.approx(80e-9), "base": hand.UNIT_CURRENT}


def test_garbled_unit_current_fails(tmp_path):
    path = tmp_path / "corners.toml"
    path.write_text('[[corner]]\nname = "low"\nprocess = "tt"\ntemp = 27\nparams = { iu = "eighty" }\n')
    with pytest.raises(spice.SpiceError, match="not a current"):
        hand.unit_currents(path)


def test_swing_left_out_below_the_channel_floor():
    assert hand.swing({"off": 2e-15, "swing_off": 0.0488}) == "48.8"
    assert hand.swing({"off": 5e-16, "swing_off": 1.18}) == "-"


def test_unknown_corner_fails(root, capsys):
    assert hand.main([str(root / "design/column.toml"), "--corner", "nowhere"]) == 1
    assert "no corner" in capsys.readouterr().err


def test_stack_leaks_less_than_one_gate_of_its_length(root, tmp_path):
    corners = hand.spice.read_corners(root / "signoff/column_crossings.toml")
    one = hand.device("ff_hot", 0.2, 10.0, tmp_path, corners=corners)
    stack = hand.device("ff_hot", 0.2, 0.5, tmp_path, series=20, corners=corners)
    assert stack["off"] < one["off"] / 3
    assert stack["vgs"] > one["vgs"]
