# =============================================================================
# test_primitive_benches.py  mirror and cap bench arithmetic on schematics
# =============================================================================
import pytest

MIRRORS = ("mirror_n1", "mirror_n2", "mirror_n3", "mirror_p1", "mirror_p2")
CAPS = ("cmim_1", "cmim_2")
CAP_AREA = 1.5e-3           # pF per um2, cap_carea of the kit's typical corner
CAP_EDGE = 40e-6            # pF per um, CJSW of the kit's cmim_core


# ---- mirror -------------------------------------------------------------------------

def test_mirrors_read_zero(tmp_path, kit_deck, case_schematics):
    code, figures, output = kit_deck(tmp_path, "benches/primitives/mirror.sp", case_schematics(MIRRORS))
    assert code == 0, output
    assert len(figures["ratio_error_pct"]) == 11
    # the long bias group reads 0.008 %, a fiftieth of a percent is kept as zero
    assert max(figures["ratio_error_pct"]) < 0.02
    # mirror_n2: 0.5 uA into a one-finger diode, outputs of 2, 2, 3 and 3 fingers
    assert figures["mirror_n2_d_ua"] == [pytest.approx(1.5, rel=1e-4)]


@pytest.mark.parametrize("prefix", ["Xd_", "Xa_"])
def test_wider_output_or_diode_reads_its_error(tmp_path, kit_deck, case_schematics, prefix):
    cells = case_schematics(MIRRORS, scale={("mirror_n2", prefix): 1.01})
    code, figures, output = kit_deck(tmp_path, "benches/primitives/mirror.sp", cells)
    assert code == 0, output
    errors = figures["ratio_error_pct"]
    # mirror_n2 prints b, c, d and e second to fifth
    hit = [3] if prefix == "Xd_" else [1, 2, 3, 4]
    assert all(0.75 < errors[index] < 1.35 for index in hit)
    assert all(value < 0.02 for index, value in enumerate(errors) if index not in hit)


def test_mirror_without_diode_reads_either_sense(tmp_path, kit_deck, case_schematics):
    # the narrow-width effect of a 1.26 um PMOS finger takes a twentieth off
    for prefix in ("Xa_", "Xb_"):
        cells = case_schematics(MIRRORS, scale={("mirror_p2", prefix): 1.012})
        code, figures, output = kit_deck(tmp_path, "benches/primitives/mirror.sp", cells)
        assert code == 0, output
        assert 1.0 < figures["ratio_error_pct"][-1] < 1.4


def test_mirror_missing_cell_fails(tmp_path, kit_deck, case_schematics):
    code, figures, output = kit_deck(tmp_path, "benches/primitives/mirror.sp",
                                     case_schematics(MIRRORS[:-1]))
    assert code != 0 or len(figures.get("ratio_error_pct", [])) < 11


# ---- cap array ---------------------------------------------------------------------

def test_cap_against_hand_figure(tmp_path, kit_deck, case_schematics):
    code, figures, output = kit_deck(tmp_path, "benches/primitives/cmim.sp", case_schematics(CAPS))
    assert code == 0, output

    # 4 units of 26 x 26 um and 3 units of 6 x 8 um, area and edge terms
    hand = {"cmim_1": 4 * (26 * 26 * CAP_AREA + 2 * (26 + 26) * CAP_EDGE),
            "cmim_2": 3 * (6 * 8 * CAP_AREA + 2 * (6 + 8) * CAP_EDGE)}
    assert figures["cmim_1_pf"] == [pytest.approx(hand["cmim_1"], rel=2e-3)]
    assert figures["cmim_2_pf"] == [pytest.approx(hand["cmim_2"], rel=2e-3)]
    assert figures["cmim_1_hand_pf"] == [pytest.approx(4.056, rel=1e-4)]
    assert figures["cap_error_pct"] == [pytest.approx(0.41, abs=0.02), pytest.approx(1.56, abs=0.02)]


def test_missing_unit_reads_past_limit(tmp_path, kit_deck, case_schematics):
    # one unit of four and one of three, with the edge terms of the clean arrays
    for case, unit, expected in [("cmim_1", "XC4", 100 * (1 - 0.75 * 1.0041)),
                                 ("cmim_2", "XC1", 100 * (1 - 2 / 3 * 1.0156))]:
        cells = case_schematics(CAPS, drop=(case, unit))
        code, figures, output = kit_deck(tmp_path, "benches/primitives/cmim.sp", cells)
        assert code == 0, output
        index = CAPS.index(case)
        assert figures["cap_error_pct"][index] == pytest.approx(expected, abs=0.05)
        assert figures["cap_error_pct"][1 - index] < 2


def test_cap_just_past_limit(tmp_path, kit_deck, case_schematics):
    # 1.1 times the area less the edge term of cmim_1 lands just past 10 %
    cells = case_schematics(CAPS, scale={("cmim_1", "XC"): 1.1})
    code, figures, output = kit_deck(tmp_path, "benches/primitives/cmim.sp", cells)
    assert code == 0, output
    assert 10.0 < figures["cap_error_pct"][0] < 10.6


def test_cap_missing_cell_fails(tmp_path, kit_deck, case_schematics):
    code, figures, output = kit_deck(tmp_path, "benches/primitives/cmim.sp", case_schematics(CAPS[:1]))
    assert code != 0 or len(figures.get("cap_error_pct", [])) < 2
