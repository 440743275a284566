# =============================================================================
# test_pair_bench.py  pair bench arithmetic on perturbed schematics
# =============================================================================
BENCH = "benches/primitives/pair.sp"
PAIRS = ("pair_n1", "pair_p1")


def scaled(scale_a=1.0, scale_b=1.0):
    return {(name, prefix): factor for name in PAIRS
            for prefix, factor in (("XA", scale_a), ("XB", scale_b))}


def test_balanced_pairs_read_zero(tmp_path, kit_deck, case_schematics):
    code, figures, output = kit_deck(tmp_path, BENCH, case_schematics(PAIRS))
    assert code == 0, output
    assert len(figures["mismatch_pct"]) == 2
    assert all(value < 1e-6 for value in figures["mismatch_pct"])


def test_one_percent_wider_half_reads_one_percent(tmp_path, kit_deck, case_schematics):
    for scale_a, scale_b in [(1.0, 1.01), (1.01, 1.0)]:
        code, figures, output = kit_deck(tmp_path, BENCH, case_schematics(PAIRS, scaled(scale_a, scale_b)))
        assert code == 0, output
        assert len(figures["mismatch_pct"]) == 2
        # narrow-width effects move the figure by about a tenth
        for value in figures["mismatch_pct"]:
            assert 0.75 < value < 1.35


def test_just_past_limit_reads_past_limit(tmp_path, kit_deck, case_schematics):
    code, figures, output = kit_deck(tmp_path, BENCH, case_schematics(PAIRS, scaled(scale_b=1.0025)))
    assert code == 0, output
    assert all(0.2 < value < 0.4 for value in figures["mismatch_pct"])


def test_missing_cell_fails(tmp_path, kit_deck, case_schematics):
    code, figures, output = kit_deck(tmp_path, BENCH, case_schematics(PAIRS[:1]))
    assert code != 0 or len(figures.get("mismatch_pct", [])) < 2
