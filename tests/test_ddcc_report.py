# =============================================================================
# test_ddcc_report.py  per-device tables of the DDCC report
# =============================================================================
import math

import pytest

from betony.ddcc.report import (ReportError, condition, fingers, label, main, markdown, read_corners, response,
                                tables, track_ends)

SCHEMATIC = """.subckt ddcc y1 y2 y3 x z ibias vdd vss
XM1_1 cg y1 s1 vss sg13_lv_nmos w=7.5u l=2u ng=1
XM1_2 cg y1 s1 vss sg13_lv_nmos w=7.5u l=2u ng=1
XM7_1 nd nd vdd vdd sg13_lv_pmos w=1.4u l=5u ng=1
XCC_1 cg x cap_cmim w=26u l=26u
.ends
"""


def values(noise=(3e-9, 4e-9, 1e-9), gain=2.0):
    result = {"v(xdut.cg)": 0.5, "v(y1)": 0.6, "v(xdut.s1)": 0.35, "v(xdut.nd)": 0.66, "vdd": 1.2,
              "onoise_spectrum": 10e-9, "inoise_spectrum": 10e-9 / gain, "vsup#branch": -12e-6}
    for instance, model, current, gm, out in [("xm1_1", "sg13_lv_nmos", 1e-6, 27e-6, noise[0]),
                                              ("xm1_2", "sg13_lv_nmos", 1.2e-6, 30e-6, noise[1]),
                                              ("xm7_1", "sg13_lv_pmos", -2e-6, 20e-6, noise[2])]:
        result[f"@n.xdut.{instance}.n{model}[ids]"] = current
        result[f"@n.xdut.{instance}.n{model}[gm]"] = gm
        result[f"@n.xdut.{instance}.n{model}[gds]"] = gm / 100
        result[f"@n.xdut.{instance}.n{model}[vdss]"] = 0.1 if model.endswith("nmos") else 0.2
        result[f"onoise_n.xdut.{instance}.n{model}"] = out
    return result


def test_fingers_skip_capacitors():
    assert [device for device, *_ in fingers(SCHEMATIC)] == ["M1", "M1", "M7"]


def test_fingers_sum_and_noise_adds_in_power():
    devices, total, idd = tables(fingers(SCHEMATIC), values())
    m1 = devices["M1"]
    assert m1["fingers"] == 2
    assert m1["id"] == pytest.approx(2.2e-6) and m1["gm"] == pytest.approx(57e-6)
    assert m1["noise_nv"] == pytest.approx(math.hypot(3, 4) / 2)
    assert m1["vgs"] == pytest.approx(0.25) and m1["vds"] == pytest.approx(0.15)
    assert m1["vdsat"] == pytest.approx(0.1) and devices["M7"]["vdsat"] == pytest.approx(0.2)
    assert devices["M7"]["id"] == pytest.approx(2e-6)
    assert total == pytest.approx(5.0) and idd == pytest.approx(12.0)


@pytest.mark.parametrize("key", ["inoise_spectrum", "vsup#branch",
                                 "@n.xdut.xm1_2.nsg13_lv_nmos[gm]", "onoise_n.xdut.xm7_1.nsg13_lv_pmos",
                                 "@n.xdut.xm1_1.nsg13_lv_nmos[vdss]",
                                 "v(xdut.s1)"])
def test_missing_value_fails(key):
    broken = values()
    del broken[key]
    with pytest.raises(ReportError):
        tables(fingers(SCHEMATIC), broken)


def test_schematic_without_transistors_fails():
    with pytest.raises(ReportError):
        fingers(".subckt ddcc x\nXCC_1 a x cap_cmim w=26u l=26u\n.ends\n")


def test_missing_kit_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert main(["cells/ddcc.spice", "--corner", "tt"]) == 1
    assert "missing" in capsys.readouterr().err


STAND_IN = """.subckt ddcc y1 y2 y3 x z ibias vdd vss
vib ibias vss 0.8
bx x vss v = v(y1) - v(y2) + v(y3) + {error}
rz z vss 1meg
.ends
"""


def test_track_ends_of_a_known_error(tmp_path):
    cells = tmp_path / "stand_in.spice"
    cells.write_text(STAND_IN.format(error="(v(y2)-0.6)*(v(y2)-0.6)"))
    table = track_ends(cells, "tt", tmp_path)
    assert table["vy2"] == pytest.approx([10.0, 2.5, 0.0, 2.5, 10.0], abs=1e-3)
    assert table["vy1"] == pytest.approx([0.0] * 5, abs=1e-3)
    assert table["vy3"] == pytest.approx([0.0] * 5, abs=1e-3)


def test_track_ends_sign_of_error(tmp_path):
    cells = tmp_path / "stand_in.spice"
    cells.write_text(STAND_IN.format(error="-2m"))
    assert track_ends(cells, "ss_hot", tmp_path)["vy1"] == pytest.approx([-2.0] * 5, abs=1e-3)


def test_track_ends_without_cell_fails(tmp_path):
    cells = tmp_path / "empty.spice"
    cells.write_text("* nothing\n")
    with pytest.raises(ReportError):
        track_ends(cells, "tt", tmp_path)


def response_values():
    return {"phase_1meg_deg": -40.0, "gain_10": -1.0, "gain_13": -2.0, "gain_14": -2.5, "gain_15": -3.0,
            "gain_16": -3.5}


def test_response_names_frequencies():
    phase, points = response(response_values())
    assert phase == -40.0
    assert points == {"1.0": -1.0, "2.0": -2.0, "2.5": -2.5, "3.2": -3.0, "4.0": -3.5}


@pytest.mark.parametrize("key", ["phase_1meg_deg", "gain_16"])
def test_response_missing_point_fails(key):
    broken = response_values()
    del broken[key]
    with pytest.raises(ReportError):
        response(broken)


def test_markdown_names_corner_and_devices():
    devices, total, idd = tables(fingers(SCHEMATIC), values())
    text = markdown(devices, total, idd, "ss_hot", response(response_values()))
    assert text.startswith("Corner ss_hot: total 5.0 nV/sqrt(Hz) at Y1, idd 12.00 uA, VX/VY1 phase -40.0 degrees")
    assert "-3.50 dB at 4.0 MHz" in text
    assert "| M1 | 2 | 2.200 |" in text and "| M7 | 1 | 2.000 |" in text
    assert "| VDSsat (V) |" in text and "| 0.150 | 0.100 |" in text


def test_condition_overrides_and_label():
    point = condition("ff_cold", temp=125, vdd=1.08)
    assert (point["mos"], point["cap"], point["temp"], point["vdd"], point["ibias_ua"]) == \
        ("mos_ff", "cap_bcs", 125, 1.08, 1.0)
    assert label(point) == "ff_cold at 125 C, 1.08 V"
    assert label(condition("tt", ibias_ua=1.2)) == "tt at IBIAS 1.2 uA"
    assert label(condition("ss_hot", temp=125)) == "ss_hot"


@pytest.mark.parametrize("fields", [{"vdd": 0.4}, {"vdd": 1.6}, {"ibias_ua": 0}, {"ibias_ua": 11}, {"temp": -61},
                                    {"temp": 176}])
def test_condition_out_of_range_fails(fields):
    with pytest.raises(ReportError, match="out of range"):
        condition("tt", **fields)


def test_condition_unknown_corner_fails():
    with pytest.raises(ReportError, match="unknown corner"):
        condition("nokit_corner")


def test_track_ends_at_low_supply(tmp_path):
    cells = tmp_path / "stand_in.spice"
    cells.write_text(STAND_IN.format(error="0.01*(1.2-v(vdd))"))
    table = track_ends(cells, condition("tt", vdd=1.08), tmp_path)
    assert table["vy1"] == pytest.approx([1.2] * 5, abs=1e-3)


def test_corners_follow_the_locked_limits(root):
    corners = read_corners(root / "signoff/ddcc.limits.toml")
    assert set(corners) == {"tt", "ss_hot", "ff_cold", "sf", "fs"}
    assert corners["ss_hot"] == ("mos_ss", "cap_wcs", 125)
    assert corners["ff_cold"] == ("mos_ff", "cap_bcs", -40)
    assert corners["sf"] == ("mos_sf", "cap_typ", 27)


@pytest.mark.parametrize("text", ["", "[[corner]]\nname = \"tt\"\n", "kind = [\n"])
def test_garbled_corners_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(ReportError):
        read_corners(path)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(ReportError):
        read_corners(tmp_path / "absent.toml")


def test_track_ends_missing_schematic_fails(tmp_path):
    with pytest.raises(ReportError, match="not found"):
        track_ends(tmp_path / "absent.spice", "tt", tmp_path)
