# =============================================================================
# test_model.py  DDCC model fit, errors and bench
# =============================================================================
import math
import re
import subprocess
import tomllib

import pytest

from betony import spice
from betony.views import model_bench, model_check, model_data, model_fit
from betony.views.model_data import ModelDataError, Side
from conftest import ROOT, stand_in

FIXTURES = ROOT / "tests/fixtures/model"
FIXTURE = FIXTURES / "tt"
CORNERS = ("tt", "ss_hot", "ff_cold", "sf", "fs")
PARAMETER = re.compile(r"^\+ (\w+)\s*= (\S+)$", re.MULTILINE)


def card_values(text):
    return {name: float(value) for name, value in PARAMETER.findall(text)}


def side(**changes):
    values = dict(alpha=[1.0] * 8, iz_zero=0.0, vz_zero=0.6, rx=100.0, rz=2e6, betas=(1.0, 1.0, 1.0),
                  vx=0.6, idd=12e-6, frequency=[1e3, 1e6, 1e7], response_x=[1, 1, 1], response_y2=[-1, -1, -1],
                  response_y3=[1, 1, 1], response_z=[1, 1, 1], impedance_x=[100, 100, 100],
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
    assert [name for name, _ in found] == ["alpha_error_pct", "bw_error_pct", "rx_error_pct", "rz_error_pct",
                                           "noise_error_pct", "noise_error_pct", "response_db"]


# ---- bandwidth ------------------------------------------------------------------------

def grid(top=1e8):
    return [10 ** (3 + index / 40) for index in range(int(40 * math.log10(top / 1e3)) + 1)]


@pytest.mark.parametrize("pole", [1e6, 8.5e6])
def test_bandwidth_of_one_pole(pole):
    frequency = grid()
    response = [1 / (1 + 1j * f / pole) for f in frequency]
    # one pole crosses -3 dB at 1.0024 times the pole
    assert model_data.bandwidth(frequency, response) == pytest.approx(pole, rel=3e-3)


def shelf(f, pole=2.05e6, zero=4.1e6, high=19e6, natural=8.3e6, quality=1.49):
    """A pole and zero ahead of a real pole and a complex pair: a response with a shelf near -3 dB."""
    s = 2j * math.pi * f
    w0 = 2 * math.pi * natural
    lead = (1 + s / (2 * math.pi * zero)) / (1 + s / (2 * math.pi * pole))
    return lead / ((1 + s / (2 * math.pi * high)) * (1 + s / (quality * w0) + (s / w0) ** 2))


def test_bandwidth_takes_first_crossing_past_a_shelf():
    frequency = grid()
    response = [shelf(f) for f in frequency]
    gains = [20 * math.log10(abs(value)) for value in response]
    assert max(gains[150:170]) > -3 > min(gains[140:160])
    assert model_data.bandwidth(frequency, response) == pytest.approx(8.56e6, rel=0.01)


def test_bandwidth_without_crossing_fails():
    frequency = grid(1e6)
    with pytest.raises(ModelDataError, match="within 3 dB"):
        model_data.bandwidth(frequency, [1 / (1 + 1j * f / 1e7) for f in frequency])



# ---- response difference in dB ------------------------------------------------------

def one_pole(frequency, pole=3e6):
    return [1 / (1 + 1j * f / pole) for f in frequency]


def scaled(response, frequency, changes):
    """The response with the gain at the nearest grid point to each frequency raised by so many dB."""
    out = list(response)
    for point, decibels in changes.items():
        index = min(range(len(frequency)), key=lambda k: abs(math.log(frequency[k] / point)))
        out[index] = out[index] * 10 ** (decibels / 20)
    return out


def test_response_difference_hand_case():
    frequency = grid()
    transistor = one_pole(frequency)
    model = scaled(transistor, frequency, {1e6: 0.5})
    assert model_check.response_difference_db(frequency, transistor, model) == pytest.approx(0.5, abs=1e-9)
    assert model_check.response_difference_db(frequency, transistor, transistor) == 0


@pytest.mark.parametrize("decibels,inside", [(0.999, True), (1.001, False), (-0.999, True), (-1.001, False)])
def test_response_difference_either_side_of_one_db(decibels, inside):
    frequency = grid()
    transistor = one_pole(frequency)
    model = scaled(transistor, frequency, {5e6: decibels})
    assert (model_check.response_difference_db(frequency, transistor, model) <= 1) is inside


@pytest.mark.parametrize("changes", [{1e4: 0.8, 8e6: -1.2}, {1e4: -1.2, 8e6: 0.8}])
def test_response_difference_takes_worst_point_in_either_order(changes):
    frequency = grid()
    transistor = one_pole(frequency)
    model = scaled(transistor, frequency, changes)
    assert model_check.response_difference_db(frequency, transistor, model) == pytest.approx(1.2, abs=1e-9)
    assert model_check.response_difference_db(frequency, model, transistor) == pytest.approx(1.2, abs=1e-9)


def test_response_difference_ignores_points_outside_the_band():
    frequency = grid()
    transistor = one_pole(frequency)
    model = scaled(transistor, frequency, {5e7: 6.0, 2e6: 0.3})
    assert model_check.response_difference_db(frequency, transistor, model) == pytest.approx(0.3, abs=1e-9)


@pytest.mark.parametrize("top,cut,message", [(1e6, None, "do not span"), (1e8, 3, "different lengths"),
                                             (1e8, "zero", "is 0")])
def test_response_difference_on_bad_responses_fails(top, cut, message):
    frequency = grid(top)
    transistor = one_pole(frequency)
    model = list(transistor)
    if cut == "zero":
        model[10] = 0
    elif cut:
        model = model[:-cut]
    with pytest.raises(ModelDataError, match=message):
        model_check.response_difference_db(frequency, transistor, model)


# ---- reading the bench output -----------------------------------------------------

def copy_fixture(folder, corner="tt"):
    for path in (FIXTURES / corner).glob("*.dat"):
        (folder / path.name).write_text(path.read_text())
    return folder


@pytest.mark.parametrize("corner", CORNERS)
def test_fixture_reads_both_sides(corner):
    tables = model_data.read_folder(FIXTURES / corner)
    for which in model_data.SIDES:
        figures = model_data.side(tables, which)
        assert len(figures.alpha) == 8 and figures.rx > 0 and figures.rz > 0
        assert len(figures.impedance_x) == len(figures.response_y3) == len(figures.frequency)


@pytest.mark.parametrize("name,text,message", [
    ("ix", None, "missing"),
    ("ac_y2", None, "missing"),
    ("ix", "", "empty"),
    ("op", " 0.6 x 0.6 1e-5\n", "not a row of numbers"),
    ("vz", " 0.59 1e-9 0.59\n 0.6 1e-9 0.6 1e-9\n 0.61 1e-9 0.61 1e-9\n", "expected 4"),
    ("vz", " 0.59 1e-9 0.59 nan\n 0.6 1e-9 0.6 1e-9\n 0.61 1e-9 0.61 1e-9\n", "finite"),
    ("y1", " 0.59 0.59 0.59 0.59\n 0.6 0.6 0.6 0.6\n", "2 points"),
    ("ac_x", " 1e3 1 0 1e3 1 0\n", "only 1 points"),
    ("ac_z", " 1e3 1 0 1e3 1 0\n" * 20, "expected 12"),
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
    assert model_fit.main([str(folder), "--corner", "tt", "-o", str(tmp_path / "card.inc")]) == 2
    assert not (tmp_path / "card.inc").exists()


def test_ac_runs_on_other_frequencies_fail(tmp_path):
    folder = copy_fixture(tmp_path)
    lines = (folder / "ac_y3.dat").read_text().splitlines()
    (folder / "ac_y3.dat").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ModelDataError, match="different frequencies"):
        model_data.side(model_data.read_folder(folder), "t")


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

# a conveyor near the fit at tt, with every loop value moved by 10 % to 30 %
KNOWN_LOOP = {"gm_in": 40e-6, "g_out": 3.5e-6, "c_fb": 2.4e-12, "gm_out": 90e-6, "c_out": 1.1e-12,
              "pole_gate": 9e6, "ff_gain": 3.2, "ff_pole": 19e6}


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
    # Z at DC carries the midrange alpha, as the transistors' IZ/IX does
    midrange = sum(alpha) / 2
    known = model_fit.with_loop(dict(zip(("beta1", "beta2", "beta3"), betas)), KNOWN_LOOP, rx, midrange)
    shapes = model_fit.responses(known, frequency, model_fit.LOAD)
    for name, key in (("ac_x", "response_x"), ("ac_y2", "response_y2"), ("ac_y3", "response_y3")):
        write(name, frequency, shapes[key], shapes[key], complex_values=True)
    hz, zx = shapes["response_z"], shapes["impedance_x"]
    write("ac_z", frequency, hz, hz, zx, zx, complex_values=True)
    for which in model_data.SIDES:
        write(f"noise_y1_{which}", [1e6], [vn])
        write(f"noise_x_{which}", [1e6], [in_x])
    return folder, shapes


def test_fit_hand_worked_case(tmp_path):
    folder, shapes = synthetic(tmp_path)
    parameters = model_fit.fit(model_data.read_folder(folder))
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
    assert parameters["noise_y1"] == pytest.approx(50e-9)

    # rx at DC: 1 / (g_out + gm_out gm_in / g_comp)
    rx = 1 / (parameters["g_out"] + parameters["gm_out"] * parameters["gm_in"] / parameters["g_comp"])
    assert rx == pytest.approx(150.0, rel=1e-9)
    # Z copies the output stage only, which carries IX less the share of g_out: 0.98 (1 - g_out rx)
    fitted = model_fit.responses(parameters, grid(), model_fit.LOAD)
    assert abs(fitted["response_z"][0]) == pytest.approx(0.98, rel=1e-5)

    # the responses come back, whether or not every loop value does
    for key in ("response_x", "response_z", "impedance_x"):
        difference = model_check.response_difference_db(grid(), shapes[key], fitted[key])
        assert difference < 0.01, key


@pytest.mark.parametrize("alpha", [(0.95, 1.05), (1.05, 0.95)])
def test_fit_alpha_is_midrange_in_either_order(tmp_path, alpha):
    folder, _ = synthetic(tmp_path, alpha=alpha)
    parameters = model_fit.fit(model_data.read_folder(folder))
    assert parameters["alpha"] * (1 - parameters["g_out"] * 150.0) == pytest.approx(1.0, rel=1e-9)


def test_fit_subtracts_the_y1_noise_that_reaches_z(tmp_path):
    folder, _ = synthetic(tmp_path)
    parameters = model_fit.fit(model_data.read_folder(folder))
    at = model_fit.responses(parameters, [1e6], model_fit.LOAD)
    driven = 50e-9 * abs(at["z_noise"][0] / at["response_z"][0])
    # a follower into 2 pF at 1 MHz: about 2 pi 1 MHz 2 pF 50 nV, 0.63 pA/sqrt(Hz)
    assert driven == pytest.approx(2 * math.pi * 1e6 * 2e-12 * 50e-9, rel=0.3)
    assert math.hypot(parameters["noise_x"], driven) == pytest.approx(3e-12, rel=1e-9)


def test_fit_fails_when_y1_noise_explains_all_x_noise(tmp_path):
    folder, _ = synthetic(tmp_path, in_x=0.5e-12)
    with pytest.raises(ModelDataError, match="Y1 noise alone"):
        model_fit.fit(model_data.read_folder(folder))


def test_fit_fails_without_loop_gain():
    with pytest.raises(ModelDataError, match="no loop gain"):
        model_fit.with_loop({}, dict(KNOWN_LOOP, g_out=0.01), 150.0, 1.0)


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_card_is_the_fit_of_the_fixture(tmp_path, corner):
    output = tmp_path / "card.inc"
    source = f"tests/fixtures/model/{corner}"
    assert model_fit.main([str(FIXTURES / corner), "--corner", corner, "-o", str(output), "--source", source]) == 0
    card = ROOT / f"models/ddcc_{corner}.inc"
    assert output.read_text() == card.read_text()
    head = card.read_text().splitlines()[:6]
    assert any("Generated by python3 -m betony.views.model_fit" in line for line in head)


def card_values(text):
    return {name: float(value) for name, value in PARAMETER.findall(text)}


# ---- hand checks against the sign-off benches at tt --------------------------------------
# ac.bw_x_mhz and noise.vn_y1_nv, noise.in_x_pa of signoff run signoff/ddcc.toml at tt,
# after extraction, are held in tests/fixtures/model/benches.toml.

def bench_figures():
    return tomllib.loads((FIXTURES / "benches.toml").read_text())


def test_fitted_response_bandwidth_against_ac_bench():
    parameters = card_values((ROOT / "models/ddcc_tt.inc").read_text())
    frequency = [10 ** (3 + index / 400) for index in range(2001)]
    response = model_fit.responses(parameters, frequency, model_fit.LOAD)["response_x"]
    bandwidth = model_data.bandwidth(frequency, list(response))
    assert bandwidth / 1e6 == pytest.approx(bench_figures()["ac"]["bw_x_mhz"], rel=0.02)


def test_fitted_noise_against_noise_bench():
    parameters = card_values((ROOT / "models/ddcc_tt.inc").read_text())
    figures = bench_figures()["noise"]
    assert parameters["noise_y1"] * 1e9 == pytest.approx(figures["vn_y1_nv"], rel=0.02)
    at = model_fit.responses(parameters, [1e6], model_fit.LOAD)
    driven = parameters["noise_y1"] * abs(at["z_noise"][0] / at["response_z"][0])
    assert math.hypot(parameters["noise_x"], driven) * 1e12 == pytest.approx(figures["in_x_pa"], rel=0.02)


# ---- the Verilog-A model against the fit's equations ---------------------------------------

@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("osdi")
    result = subprocess.run(["openvaf", str(ROOT / "models/ddcc.va"), "-o", str(folder / "ddcc.osdi")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "ddcc.osdi"


def run_deck(deck, folder, compiled):
    result = spice.ngspice(deck, folder, kit=False, osdi=[compiled])
    assert not spice.failed(result), result.stdout
    return result


@pytest.mark.parametrize("load", ["0.5p", "2p", "5p"])
def test_verilog_a_follows_the_fit_equations(tmp_path, compiled, load):
    # the tt card in ngspice against model_fit.responses, at a load the card was not fitted on too
    card = (ROOT / "models/ddcc_tt.inc").read_text()
    deck = f"""* model against its equations
{card}
vy1 y1 0 dc 0.6 ac 1
vy2 y2 0 0.6
vy3 y3 0 0.6
ix 0 x dc 0 ac 0
cx x 0 {load}
vz z 0 0.6
vdd vdd 0 1.2
ib vdd ibias 1u
nmodel y1 y2 y3 x z ibias vdd 0 ddcc_model
.control
ac dec 10 1k 100meg
wrdata hx.dat v(x)
alter vy1 acmag = 0
alter ix acmag = 1
ac dec 10 1k 100meg
wrdata hz.dat v(x) i(vz)
.endc
.end
"""
    run_deck(deck, tmp_path, compiled)
    hx = spice.read_wrdata(tmp_path / "hx.dat", 1, complex_values=True)
    hz = spice.read_wrdata(tmp_path / "hz.dat", 2, complex_values=True)
    expected = model_fit.responses(card_values(card), hx.scale, float(load[:-1]) * 1e-12)
    for simulated, key in ((hx.columns[0], "response_x"), (hz.columns[0], "impedance_x"),
                           (hz.columns[1], "response_z")):
        difference = model_check.response_difference_db(hx.scale, list(expected[key]), simulated, (1e3, 1e8))
        assert difference < 1e-3, key


# ---- the bench on a stand-in ---------------------------------------------------------------
# The transistor side is the model itself with the tt card, so every error
# is that of the changed card of the model side.

def stand_in_cells(reference):
    return (".subckt ddcc y1 y2 y3 x z ibias vdd vss\nnref y1 y2 y3 x z ibias vdd vss ddcc_reference\n.ends\n"
            + reference.replace(".model ddcc_model ddcc_va", ".model ddcc_reference ddcc_va"))


def changed_card(card, **factors):
    values = card_values(card)
    lines = [".model ddcc_model ddcc_va"]
    lines += [f"+ {name} = {value * factors.get(name, 1):.9e}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("factors,expected", [
    ({}, {"alpha_error_pct": 0, "bw_error_pct": 0, "rx_error_pct": 0, "rz_error_pct": 0, "response_db": 0}),
    ({"alpha": 1.1}, {"alpha_error_pct": 10, "response_db": 0}),
    ({"alpha": 0.9}, {"alpha_error_pct": 10}),
    ({"rz": 1.1}, {"rz_error_pct": 10, "alpha_error_pct": 0}),
    ({"noise_y1": 1.1}, {"response_db": 0}),
    ({"gm_in": 1.5, "g_comp": 1.5}, {"rx_error_pct": 0}),
])
def test_bench_on_stand_in(tmp_path, compiled, factors, expected):
    reference = (ROOT / "models/ddcc_tt.inc").read_text()
    (tmp_path / "cells.spice").write_text(stand_in_cells(reference))
    (tmp_path / "card.inc").write_text(changed_card(reference, **factors))
    header = "* model bench test\n.option reltol=1e-5\n.temp 27\n.param vdd=1.2\n"
    body = spice.bench_body(ROOT / "benches/ddcc/model.sp")
    run_deck(model_bench.compose(header, "cells.spice", "card.inc", body), tmp_path, compiled)
    errors = model_check.errors(*(model_data.side(model_data.read_folder(tmp_path), which)
                                  for which in model_data.SIDES))
    found = dict(errors)
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=0.05), (name, errors)
    if "noise_y1" in factors:
        # the Y1 figure also holds the X noise referred to Y1, which did not change
        assert [value for name, value in errors if name == "noise_error_pct"][0] == pytest.approx(10, abs=0.2)
    if "gm_in" in factors:
        # a faster input stage moves the response, and g_comp moved with it holds rx
        assert found["response_db"] > 0.5 and found["rx_error_pct"] == pytest.approx(0, abs=0.05)


# ---- the bench's runner ----------------------------------------------------------------------

def test_compose_adds_only_the_defaults_a_run_leaves_out():
    deck = model_bench.compose("* tt cx=5p\n.param vdd=1.2\n.param cx=5p\n", "n.spice", "c.inc", "body\n")
    assert ".param ibias=1u" in deck and ".param cx=2p" not in deck and deck.count(".param cx") == 1
    assert deck.index(".include n.spice") < deck.index(".include c.inc") < deck.index("body")


def test_runner_without_run_fails(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([str(ROOT / "benches/ddcc/model.sp")]) == 2


def runner_arguments(folder, corner, header, cells):
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(cells)
    return [str(ROOT / "benches/ddcc/model.sp"), "--corner", corner, "--folder", str(folder),
            "--header", str(folder / "header.spice"), "--netlist", str(folder / "cells.spice")]


def test_runner_on_a_corner_without_card_fails(tmp_path):
    assert model_bench.main(runner_arguments(tmp_path, "nokit", "* nokit\n", "")) == 1
    assert not (tmp_path / "run.sp").exists()


def test_runner_on_a_failing_simulation_fails(tmp_path):
    # no ddcc cell in the netlist: ngspice stops, and so must the bench
    assert model_bench.main(runner_arguments(tmp_path, "tt", "* tt\n.param vdd=1.2\n", "* empty\n")) == 1
    assert (tmp_path / "ngspice.log").exists()
