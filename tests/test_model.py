# =============================================================================
# test_model.py  DDCC model fit, errors and bench
# =============================================================================
import math
import re
import subprocess
import tomllib

import pytest

from betony import spice
from betony.views import model_check, model_data, model_fit
from betony.views.model_data import ModelDataError, Side
from conftest import ROOT, stand_in

FIXTURE = ROOT / "tests/fixtures/model"
CARD = ROOT / "models/ddcc_fit.inc"
PARAMETER = re.compile(r"^\+ (\w+)\s*= (\S+)$", re.MULTILINE)


def card_values(text):
    return {name: float(value) for name, value in PARAMETER.findall(text)}


def side(**changes):
    values = dict(alpha=[1.0] * 8, iz_zero=0.0, vz_zero=0.6, rx=100.0, rz=2e6, betas=(1.0, 1.0, 1.0),
                  vx=0.6, idd=12e-6, frequency=[1e3, 1e6], response_x=[1, 1], response_z=[1, 1],
                  bw_x=8e6, bw_z=13e6, noise_y1=47e-9, noise_x=2.2e-12)
    values.update(changes)
    return Side(**values)


# ---- percent arithmetic ------------------------------------------------------------

def test_percent_error_hand_case():
    assert model_check.percent_error(110.0, 100.0) == pytest.approx(10.0)
    assert model_check.percent_error(-0.45, -0.5) == pytest.approx(10.0)


@pytest.mark.parametrize("model,inside", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_percent_error_either_side_of_ten(model, inside):
    assert (model_check.percent_error(model, 1.0) <= 10) is inside


def test_percent_error_of_zero_reference_fails():
    with pytest.raises(ModelDataError, match="reference figure of 0"):
        model_check.percent_error(1.0, 0.0)


@pytest.mark.parametrize("worst", [0, 7])
def test_alpha_error_takes_worst_point_in_either_order(worst):
    alpha = [1.0] * 8
    alpha[worst] = 1.12
    alpha[7 - worst] = 1.05
    found = dict(model_check.errors(side(), side(alpha=alpha)))
    assert found["alpha_error_pct"] == pytest.approx(12.0)


def test_errors_print_both_noise_figures_in_order():
    found = model_check.errors(side(), side(noise_y1=51.7e-9, noise_x=2.42e-12))
    noise = [value for name, value in found if name == "noise_error_pct"]
    assert noise == [pytest.approx(10.0), pytest.approx(10.0)]
    assert [name for name, _ in found][:4] == ["alpha_error_pct", "bw_error_pct", "rx_error_pct", "rz_error_pct"]


# ---- bandwidth ------------------------------------------------------------------------

def grid(top=1e8):
    return [10 ** (3 + index / 40) for index in range(int(40 * math.log10(top / 1e3)) + 1)]


@pytest.mark.parametrize("pole", [1e6, 8.5e6])
def test_bandwidth_of_one_pole(pole):
    frequency = grid()
    response = [1 / (1 + 1j * f / pole) for f in frequency]
    # one pole crosses -3 dB at 1.0024 times the pole
    assert model_data.bandwidth(frequency, response) == pytest.approx(pole, rel=3e-3)


def test_bandwidth_takes_first_crossing_past_a_shelf():
    frequency = grid()
    shape = (2.05e6, 4.1e6, 19e6, 8.3e6, 1.49)
    response = [model_fit.response(f, *shape) for f in frequency]
    gains = [20 * math.log10(abs(value)) for value in response]
    assert max(gains[150:170]) > -3 > min(gains[140:160])
    assert model_data.bandwidth(frequency, response) == pytest.approx(8.56e6, rel=0.01)


def test_bandwidth_without_crossing_fails():
    frequency = grid(1e6)
    with pytest.raises(ModelDataError, match="within 3 dB"):
        model_data.bandwidth(frequency, [1 / (1 + 1j * f / 1e7) for f in frequency])


# ---- reading the bench output -----------------------------------------------------

def copy_fixture(folder):
    for path in FIXTURE.glob("*.dat"):
        (folder / path.name).write_text(path.read_text())
    return folder


def test_fixture_reads_both_sides():
    tables = model_data.read_folder(FIXTURE)
    for which in model_data.SIDES:
        figures = model_data.side(tables, which)
        assert len(figures.alpha) == 8 and figures.rx > 0 and figures.rz > 0


@pytest.mark.parametrize("name,text,message", [
    ("ix", None, "missing"),
    ("ix", "", "empty"),
    ("op", " 0.6 x 0.6 1e-5\n", "not a row of numbers"),
    ("vz", " 0.59 1e-9 0.59\n 0.6 1e-9 0.6 1e-9\n 0.61 1e-9 0.61 1e-9\n", "expected 4"),
    ("vz", " 0.59 1e-9 0.59 nan\n 0.6 1e-9 0.6 1e-9\n 0.61 1e-9 0.61 1e-9\n", "finite"),
    ("y1", " 0.59 0.59 0.59 0.59\n 0.6 0.6 0.6 0.6\n", "2 points"),
    ("ac_x", " 1e3 1 0 1e3 1 0\n", "only 1 points"),
])
def test_missing_or_garbled_output_fails(tmp_path, name, text, message):
    folder = copy_fixture(tmp_path)
    path = folder / f"{name}.dat"
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    with pytest.raises(ModelDataError, match=message):
        model_data.read_folder(folder)
    assert model_check.main([str(folder)]) == 2
    assert model_fit.main([str(folder), "-o", str(tmp_path / "card.inc")]) == 2
    assert not (tmp_path / "card.inc").exists()


def test_shifted_current_sweep_fails(tmp_path):
    folder = copy_fixture(tmp_path)
    lines = (folder / "ix.dat").read_text().splitlines()
    shifted = [" ".join(f"{float(field) + 1e-7:.10e}" if index % 2 == 0 else field
                        for index, field in enumerate(line.split())) for line in lines]
    (folder / "ix.dat").write_text("\n".join(shifted) + "\n")
    with pytest.raises(ModelDataError, match="middle point"):
        model_data.side(model_data.read_folder(folder), "t")


def test_unknown_side_and_missing_folder_fail(tmp_path):
    with pytest.raises(ModelDataError, match="no side"):
        model_data.side(model_data.read_folder(FIXTURE), "x")
    with pytest.raises(ModelDataError, match="no such run folder"):
        model_data.read_folder(tmp_path / "none")


def test_check_without_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_check.main([]) == 2


# ---- the fit ----------------------------------------------------------------------------

KNOWN_SHAPE = (2.0e6, 4.0e6, 20e6, 8.0e6, 1.5)


def synthetic(folder, alpha=(0.97, 0.99), rx=150.0, rz=2e6, betas=(0.99, 1.01, 0.98), vn=50e-9, in_x=3e-12):
    """Bench files of a known conveyor, written as the bench writes them (both sides alike)."""
    def write(name, scale, *columns, complex_values=False):
        rows = []
        for index, point in enumerate(scale):
            fields = []
            for column in columns:
                value = column[index]
                fields += [point] + ([value.real, value.imag] if complex_values else [value])
            rows.append(" ".join(f"{field:.10e}" for field in fields))
        (folder / f"{name}.dat").write_text("\n".join(rows) + "\n")

    currents = [-2e-6 + 0.5e-6 * index for index in range(9)]
    # alpha[0] below zero current, alpha[1] above it, Z offset 3 nA at 0.6 V
    iz = [3e-9 + (alpha[0] if current < 0 else alpha[1]) * current for current in currents]
    vx = [0.6 + rx * current for current in currents]
    write("ix", currents, iz, iz, vx, vx)
    voltages = [0.59, 0.6, 0.61]
    izz = [3e-9 + (v - 0.6) / rz for v in voltages]
    write("vz", voltages, izz, izz)
    for name, beta, sign in zip(("y1", "y2", "y3"), betas, (1, -1, 1)):
        vxy = [0.6 + sign * beta * (v - 0.6) for v in voltages]
        write(name, voltages, vxy, vxy)
    write("op", [0.6], [13e-6], [13e-6], [0.6], [0.6], [0.41], [0.41])
    write("bias", [0.9e-6, 1e-6, 1.1e-6], [0.40, 0.41, 0.42])
    frequency = grid()
    hx = [betas[0] * model_fit.response(f, *KNOWN_SHAPE) for f in frequency]
    hz = [1 / (1 + 1j * f / 12e6) for f in frequency]
    write("ac_x", frequency, hx, hx, complex_values=True)
    write("ac_z", frequency, hz, hz, complex_values=True)
    for which in model_data.SIDES:
        write(f"noise_y1_{which}", [1e6], [vn])
        write(f"noise_x_{which}", [1e6], [in_x])
    return folder


def test_fit_hand_worked_case(tmp_path):
    parameters = model_fit.fit(model_data.read_folder(synthetic(tmp_path)))
    assert parameters["alpha"] == pytest.approx(0.98, rel=1e-6)
    assert parameters["rx"] == pytest.approx(150.0, rel=1e-6)
    assert parameters["rz"] == pytest.approx(2e6, rel=1e-6)
    assert (parameters["beta1"], parameters["beta2"], parameters["beta3"]) == pytest.approx((0.99, 1.01, 0.98))
    # VX = 0.6 V at Y = 0.6 V: offset = 0.6 (1 - (0.99 - 1.01 + 0.98))
    assert parameters["vx_offset"] == pytest.approx(0.6 * 0.04, abs=1e-9)
    # 3 nA at 0.6 V less 0.6 V / 2 MOhm
    assert parameters["iz_short"] == pytest.approx(3e-9 - 0.3e-6, rel=1e-6)
    # 10 mV per 0.1 uA, 0.41 V less 100 kOhm times 1 uA, 13 uA over 1 uA less the bias itself
    assert parameters["bias_resistance"] == pytest.approx(1e5, rel=1e-6)
    assert parameters["bias_offset"] == pytest.approx(0.31, rel=1e-6)
    assert parameters["supply_gain"] == pytest.approx(12.0, rel=1e-6)
    shape = tuple(parameters[name] for name in model_fit.SHAPE)
    assert shape == pytest.approx(KNOWN_SHAPE, rel=1e-4)
    assert parameters["pole_z"] == pytest.approx(12e6, rel=3e-3)
    # 2 pi 1 MHz 2 pF 50 nV 0.99 |H(1 MHz)| drives 0.62 pA into X
    driven = 2 * math.pi * 1e6 * 2e-12 * 50e-9 * 0.99 * abs(model_fit.response(1e6, *KNOWN_SHAPE))
    assert driven == pytest.approx(0.62e-12, rel=0.02)
    assert parameters["noise_x"] == pytest.approx(math.sqrt(3e-12 ** 2 - driven ** 2), rel=1e-6)
    assert parameters["noise_y1"] == pytest.approx(50e-9)


@pytest.mark.parametrize("alpha", [(0.95, 1.05), (1.05, 0.95)])
def test_fit_alpha_is_midrange_in_either_order(tmp_path, alpha):
    parameters = model_fit.fit(model_data.read_folder(synthetic(tmp_path, alpha=alpha)))
    assert parameters["alpha"] == pytest.approx(1.0, rel=1e-6)


def test_fit_fails_when_y1_noise_explains_all_x_noise(tmp_path):
    with pytest.raises(ModelDataError, match="Y1 noise alone"):
        model_fit.fit(model_data.read_folder(synthetic(tmp_path, in_x=0.5e-12)))


def test_committed_card_is_the_fit_of_the_fixture(tmp_path):
    output = tmp_path / "card.inc"
    assert model_fit.main([str(FIXTURE), "-o", str(output), "--source", "tests/fixtures/model"]) == 0
    assert output.read_text() == CARD.read_text()
    head = CARD.read_text().splitlines()[:6]
    assert any("Generated by python3 -m betony.views.model_fit" in line for line in head)


# ---- hand checks against the sign-off benches at tt --------------------------------------
# ac.bw_x_mhz and noise.vn_y1_nv, noise.in_x_pa of signoff run signoff/ddcc.toml at tt,
# after extraction, are held in tests/fixtures/model/benches.toml.

def bench_figures():
    return tomllib.loads((FIXTURE / "benches.toml").read_text())


def test_fitted_response_bandwidth_against_ac_bench():
    parameters = card_values(CARD.read_text())
    shape = tuple(parameters[name] for name in model_fit.SHAPE)
    frequency = [10 ** (3 + index / 400) for index in range(2001)]
    bandwidth = model_data.bandwidth(frequency, [model_fit.response(f, *shape) for f in frequency])
    assert bandwidth / 1e6 == pytest.approx(bench_figures()["ac"]["bw_x_mhz"], rel=0.02)


def test_fitted_noise_against_noise_bench():
    parameters = card_values(CARD.read_text())
    figures = bench_figures()["noise"]
    assert parameters["noise_y1"] * 1e9 == pytest.approx(figures["vn_y1_nv"], rel=0.02)
    shape = tuple(parameters[name] for name in model_fit.SHAPE)
    driven = 2 * math.pi * 1e6 * 2e-12 * parameters["noise_y1"] * parameters["beta1"] * abs(
        model_fit.response(1e6, *shape))
    total = math.hypot(parameters["noise_x"], driven)
    assert total * 1e12 == pytest.approx(figures["in_x_pa"], rel=0.02)


# ---- the bench on an ideal stand-in ------------------------------------------------------

@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("osdi")
    result = subprocess.run(["openvaf", str(ROOT / "models/ddcc.va"), "-o", str(folder / "ddcc.osdi")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "ddcc.osdi"


def stand_in_card(**changes):
    parameters = dict(beta1=1, beta2=1, beta3=1, vx_offset=0, pole=1e6, zero=1e6, pole_high=1e12,
                      natural=2e6, quality=1.0, rx=1001, alpha=1.0, iz_short=-0.3e-6, rz=2e6, pole_z=1e12,
                      bias_offset=0.7, bias_resistance=1e5, supply_gain=10, noise_y1=10e-9, noise_x=1e-12)
    parameters.update(changes)
    return ".model ddcc_model ddcc_va " + " ".join(f"{name}={value}" for name, value in parameters.items())


@pytest.mark.parametrize("changes,expected", [
    ({}, {"alpha_error_pct": 0, "bw_error_pct": 0, "rx_error_pct": 0, "rz_error_pct": 0}),
    ({"alpha": 1.1}, {"alpha_error_pct": 10}),
    ({"alpha": 0.9}, {"alpha_error_pct": 10}),
    ({"rz": 2.2e6}, {"rz_error_pct": 10, "alpha_error_pct": 0}),
    ({"rx": 1101.1}, {"rx_error_pct": 10}),
    ({"natural": 2.2e6}, {"bw_error_pct": 10}),
])
def test_bench_on_stand_in(root, tmp_path, compiled, changes, expected):
    # the stand-in: a 2 MHz pair of quality 1, 1001 Ohm at X, alpha 1, 2 MOhm at Z
    cells = stand_in(rx=1000, rz=2e6, q=1.0) + stand_in_card(**changes) + "\n"
    (tmp_path / "cells.spice").write_text(cells)
    body = spice.bench_body(root / "benches/ddcc/model.sp")
    deck = f"* model bench test\n.option reltol=1e-5\n.temp 27\n.param vdd=1.2\n.include cells.spice\n{body}"
    result = spice.ngspice(deck, tmp_path, kit=False, osdi=[compiled])
    assert result.returncode == 0 and not spice.FAILED.search(result.stdout + result.stderr), result.stdout
    errors = dict(model_check.errors(*(model_data.side(model_data.read_folder(tmp_path), which)
                                       for which in model_data.SIDES)))
    for name, value in expected.items():
        assert errors[name] == pytest.approx(value, abs=0.3), (name, errors)
