# =============================================================================
# test_noise_model.py  equations (3) and (5), coefficient fit and check
# =============================================================================
import math

import pytest

from betony import spice
from betony.analysis.noise_model import (LIMIT, NoiseError, equation3, equation5, equation_gm, error, fit_coefficient,
                                         fit_deck, fit_results, four_kt, listed_misses, run_ddcc, verdicts, within)

GM = {"M1": 30e-6, "M2": 32e-6, "M3": 31e-6, "M4": 29e-6, "M7": 20e-6, "M8": 22e-6,
      "M9": 60e-6, "M10": 55e-6, "M11": 25e-6, "M12": 27e-6}
KN, KP = 1.1e-20, 2.3e-20


# ---- equations by hand ------------------------------------------------------------

def test_equation3_corrected_by_hand():
    # (22/20)^2 = 1.21; kn (30 + 29 + 1.21 (32 + 31)) / 30^2 and kp (22 + 1.21 * 20) / 30^2, gm in uS
    terms = equation3(GM, KN, KP)
    assert terms["input_pair"] == pytest.approx(1.65281e-15, rel=0.01)
    assert terms["load"] == pytest.approx(1.18067e-15, rel=0.01)


def test_equation3_as_written_by_hand():
    # kn (29 + 1.21 * 31) / 29^2 and kp (22 + 1.21 * 20) / 29^2
    terms = equation3(GM, KN, KP, written=True)
    assert terms["input_pair"] == pytest.approx(8.69929e-16, rel=0.01)
    assert terms["load"] == pytest.approx(1.26350e-15, rel=0.01)


def test_equation3_paper_form_with_equal_devices():
    gm = dict.fromkeys(GM, 40e-6)
    kt = four_kt(27)
    assert sum(equation3(gm, kt, kt, written=True).values()) == pytest.approx(kt / 40e-6 * (2 + 2), rel=1e-9)
    assert sum(equation3(gm, kt, kt).values()) == pytest.approx(kt / 40e-6 * (4 + 2), rel=1e-9)


def test_equation5_by_hand():
    # kp 60, kp 60^2 / 55, kn 25, kn 25^2 / 27, gm in uS
    terms = equation5(GM, KN, KP)
    assert terms["m9"] == pytest.approx(1.38e-24, rel=0.01)
    assert terms["m10"] == pytest.approx(1.505455e-24, rel=0.01)
    assert terms["m11"] == pytest.approx(2.75e-25, rel=0.01)
    assert terms["m12"] == pytest.approx(2.54630e-25, rel=0.01)


# ---- error and limit ----------------------------------------------------------------

@pytest.mark.parametrize("ratio,met", [(1.299, True), (1.301, False), (0.701, True), (0.699, False)])
def test_limit_in_amplitude(ratio, met):
    assert LIMIT == 0.30
    assert within(error(ratio ** 2 * 4e-16, 4e-16)) is met


@pytest.mark.parametrize("model,simulated", [(1e-16, 0.0), (-1e-16, 1e-16), (float("nan"), 1e-16)])
def test_error_without_a_figure_fails(model, simulated):
    with pytest.raises(NoiseError):
        error(model, simulated)


# ---- coefficient fit ------------------------------------------------------------------

def point(k, gm=1e-5):
    return {"sid": k * gm, "gm": gm}


@pytest.mark.parametrize("order", [(1.0, 2.0), (2.0, 1.0)])
def test_fit_is_relative_least_squares_in_either_order(order):
    # sum(1/k) / sum(1/k^2) = 1.5 / 1.25
    assert fit_coefficient([point(order[0]), point(order[1], gm=3e-5)]) == pytest.approx(1.2)


@pytest.mark.parametrize("points", [[], [point(1.0), {"sid": 1e-24, "gm": 0.0}], [point(-1.0)]])
def test_fit_without_usable_points_fails(points):
    with pytest.raises(NoiseError):
        fit_coefficient(points)


def resistor_point(name, resistance, gm):
    """A noiseless transconductor beside a resistor: S_id = 4kT / R, so K = 4kT / (R gm)."""
    return {"name": name, "kind": "nmos", "vd": 0.5, "vg": 0.0, "vs": 0.0, "vb": 0.0,
            "lines": [f"r_{name} {{d}} {{s}} {resistance}", f"g_{name} {{d}} {{s}} {{g}} {{s}} {gm}"]}


def test_fit_on_a_bench_with_a_known_answer(tmp_path):
    points = [resistor_point("a", "10k", "100u"), resistor_point("b", "20k", "50u"), resistor_point("c", "10k", "200u")]
    result = spice.ngspice(fit_deck(points, 27, ""), tmp_path, "fit.sp", timeout=60, kit=False)
    assert result.returncode == 0, result.stdout + result.stderr
    fits = fit_results(points, spice.values(result.stdout))
    kt = four_kt(27)
    assert [fit["k"] / kt for fit in fits] == pytest.approx([1.0, 1.0, 0.5], rel=0.01)
    assert [fit["gm"] for fit in fits] == pytest.approx([100e-6, 50e-6, 200e-6], rel=0.01)
    assert [fit["id"] for fit in fits] == pytest.approx([50e-6, 25e-6, 50e-6], rel=0.01)
    assert fit_coefficient(fits[:2]) == pytest.approx(kt, rel=0.01)


@pytest.mark.parametrize("text", ["", "id_a = 5.0e-05\nsid_a = 1.3e-12\n", "id_a = 5e-05\nsid_a = garbled\ngain_a = 1e-4\n"])
def test_fit_output_missing_or_garbled_fails(text):
    with pytest.raises(NoiseError, match="printed no"):
        fit_results([resistor_point("a", "10k", "100u")], spice.values(text))


# ---- operating point ------------------------------------------------------------------

def test_equation_gm_adds_mp_to_m7():
    devices = {name: {"gm": value} for name, value in GM.items()} | {"MP": {"gm": 4e-6}}
    assert equation_gm(devices)["M7"] == pytest.approx(24e-6)


@pytest.mark.parametrize("broken", [{"M9": None}, {"MP": None}, {"M11": {"gm": 0.0}}])
def test_operating_point_missing_device_or_gm_fails(broken):
    devices = {name: {"gm": value} for name, value in GM.items()} | {"MP": {"gm": 4e-6}}
    for name, entry in broken.items():
        if entry is None:
            del devices[name]
        else:
            devices[name] = entry
    with pytest.raises(NoiseError):
        equation_gm(devices)


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(NoiseError, match="not found"):
        run_ddcc(tmp_path / "none.spice", {}, tmp_path)


def test_garbled_noise_output_fails(tmp_path):
    schematic = tmp_path / "ddcc.spice"
    schematic.write_text(".subckt ddcc y1 y2 y3 x z ibias vdd vss\nXM1_1 x y1 vss vss sg13_lv_nmos w=1u l=1u ng=1\n"
                         "this line is not SPICE\n.ends\n")
    point = {"mos": "mos_tt", "cap": "cap_typ", "temp": 27, "vdd": 1.2}
    with pytest.raises(spice.SpiceError):
        run_ddcc(schematic, point, tmp_path)


@pytest.mark.parametrize("printed", ["", "inoise_spectrum = garbled\nonoise_spectrum = 1e-8\n",
                                     "onoise_spectrum = 1e-8\ninoise_spectrum = 1e-8\nvsup#branch = -1e-5\n"])
def test_missing_or_garbled_ddcc_run_fails(root, tmp_path, monkeypatch, printed):
    # the kit stays out of it: ngspice's output is replaced by what a broken run prints
    monkeypatch.setattr(spice, "library_lines", lambda *args: "")
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: printed)
    point = {"mos": "mos_tt", "cap": "cap_typ", "temp": 27, "vdd": 1.2}
    with pytest.raises(spice.SpiceError, match="printed no"):
        run_ddcc(root / "cells/ddcc.spice", point, tmp_path)


# ---- verdicts and listed misses ----------------------------------------------------------

def rows(**errors):
    return [{"item": item, "error": value} for item, value in errors.items()]


def test_unlisted_miss_fails_and_listed_miss_holds():
    holds, lines = verdicts(rows(eq3_load=-1.0, eq3_total=-0.28), set())
    assert not holds and lines == ["FAIL eq3_load: model -100.0% against .noise, limit 30%"]
    holds, lines = verdicts(rows(eq3_load=-1.0, eq3_total=-0.28), {"eq3_load"})
    assert holds and lines == []


def test_listed_item_that_is_met_or_unknown_fails():
    holds, lines = verdicts(rows(eq3_load=0.01), {"eq3_load"})
    assert not holds and "still listed" in lines[0]
    holds, lines = verdicts(rows(eq3_load=0.01), {"eq4_load"})
    assert not holds and "no such item" in lines[0]


def test_listed_misses_read_from_the_pending_list(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# head\nmiss:noise:eq3_as_written  reads low\nmiss:ddcc:area  large\nddcc:spec:x  open\n")
    assert listed_misses(pending) == {"eq3_as_written"}
    with pytest.raises(NoiseError, match="not readable"):
        listed_misses(tmp_path / "none")


def test_noise_terms_stay_apart():
    assert math.isclose(sum(equation3(GM, KN, 0.0).values()), equation3(GM, KN, KP)["input_pair"])

