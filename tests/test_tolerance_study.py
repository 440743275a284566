# =============================================================================
# test_tolerance_study.py  the solver-tolerance study of the column benches
# =============================================================================
import sys

import pytest

from betony.column import tolerance_study as study
from betony.column.tolerance_study import Run
from betony.spice import SpiceError

DECK = """* title
.option reltol=1e-5 abstol=1e-15 chgtol=1e-18 method=gear rshunt=1e15
v1 a 0 1
.end
"""


# ---- decks and logs ------------------------------------------------------------------

def test_tolerances_replaced_and_other_options_kept():
    deck = study.retolerance(DECK, {"reltol": "1e-4"})
    assert ".option reltol=1e-4 method=gear rshunt=1e15\n" in deck
    assert "abstol" not in deck and "chgtol" not in deck
    assert deck.startswith("* title\n") and deck.endswith("v1 a 0 1\n.end\n")


def test_reltol4kit_set_keeps_the_kit_abstol_and_chgtol():
    assert ".option reltol=1e-4 method=gear rshunt=1e15\n" in study.retolerance(DECK, study.SETS["reltol4kit"])


def test_kit_set_drops_every_tolerance():
    assert ".option method=gear rshunt=1e15\n" in study.retolerance(DECK, study.SETS["kit"])


def test_method_replaced_only_where_a_set_names_it():
    deck = study.retolerance(DECK, study.SETS["trap"])
    assert ".option method=trap rshunt=1e15\n" in deck
    assert ".option reltol=1e-2 method=gear rshunt=1e15\n" in study.retolerance(DECK, study.SETS["reltol2"])


def test_deck_without_tolerance_line_fails():
    with pytest.raises(SpiceError, match="no .option line"):
        study.retolerance("* title\n.option method=gear\n.end\n", {})


def test_longest_analysis_rows_are_read():
    assert study.data_rows("No. of Data Rows : 12\n...\nNo. of Data Rows : 4321\n") == 4321
    assert study.data_rows("No. of Data Rows : 4321\nNo. of Data Rows : 1\nNo. of Data Rows : 1\n") == 4321


@pytest.mark.parametrize("log", ["", "No. of Data Rows : many\n"])
def test_log_without_rows_fails(log):
    with pytest.raises(SpiceError, match="Data Rows"):
        study.data_rows(log)


def test_folder_without_runs_fails(tmp_path):
    with pytest.raises(SpiceError, match="no run folder"):
        study.cases(tmp_path)


def test_cases_named_by_their_path(tmp_path):
    for case in ("tt", "ff_cold", "tt/s1"):
        (tmp_path / case).mkdir(parents=True, exist_ok=True)
        (tmp_path / case / "run.sp").write_text(DECK)
    assert list(study.cases(tmp_path)) == ["ff_cold", "tt", "tt/s1"]


# ---- the cheapest set ------------------------------------------------------------------

def runs(loose_margin, loose_cpu=10.0, looser_margin=30.0, looser_cpu=5.0):
    """Two corners at the reference (100 CPU s each) and at two looser sets."""
    result = []
    for case in ("tt", "fs"):
        result.append(Run("design", case, "c2", 1000, 100.0, {"errors": 0, "margin": 30.0}))
        result.append(Run("design", case, "reltol", 300, loose_cpu, {"errors": 0, "margin": loose_margin}))
        result.append(Run("design", case, "kit", 100, looser_cpu, {"errors": 0, "margin": looser_margin}))
    return result


def test_cheapest_within_bounds_is_taken():
    assert study.cheapest(runs(30.0), {"errors": 0, "margin": 5}) == ("kit", 10.0)


def test_set_just_past_a_bound_is_not_taken():
    found = runs(34.9, looser_margin=35.1)
    assert study.cheapest(found, {"errors": 0, "margin": 5}) == ("reltol", 20.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_cheaper_of_two_passing_sets_in_either_order(reverse):
    found = runs(30.0, loose_cpu=5.0, looser_cpu=10.0)
    assert study.cheapest(found[::-1] if reverse else found, {"margin": 5}) == ("reltol", 10.0)
    found = runs(30.0, loose_cpu=10.0, looser_cpu=5.0)
    assert study.cheapest(found[::-1] if reverse else found, {"margin": 5}) == ("kit", 10.0)


def test_changed_wrong_bits_exclude_a_set():
    found = runs(30.0)
    found[-1].figures["errors"] = 1
    assert study.cheapest(found, {"errors": 0, "margin": 5}) == ("reltol", 20.0)


def test_failed_run_excludes_its_set():
    found = runs(30.0)
    found[2] = Run("design", "tt", "kit", 0, 0.0, {}, "ngspice failed")
    assert study.cheapest(found, {"errors": 0}) == ("reltol", 20.0)


def test_no_looser_set_keeps_the_reference():
    found = runs(50.0, looser_margin=50.0)
    assert study.cheapest(found, {"margin": 5}) == ("c2", 200.0)


def test_missing_reference_or_figure_fails():
    with pytest.raises(SpiceError, match="reference set"):
        study.cheapest([run for run in runs(30.0) if run.tolerance != "c2"], {"margin": 5})
    with pytest.raises(SpiceError, match="no figure"):
        study.cheapest(runs(30.0), {"sense": 5})


# ---- one run ---------------------------------------------------------------------------

def test_one_run_counts_points_and_reads_the_post_script(tmp_path):
    source = tmp_path / "source"
    source.mkdir()
    (source / "run.sp").write_text("* rc\n.option reltol=1e-5 abstol=1e-15 chgtol=1e-18\n"
                                   "v1 a 0 pulse(0 1 1n 1n 1n 5n 20n)\nr1 a b 1k\nc1 b 0 1p\n"
                                   ".control\ntran 0.1n 40n\necho deck_figure = 2\n.endc\n.end\n")
    (source / "cells.spice").write_text("")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    post = [sys.executable, "-c", "print('figure = 3.5')"]
    points, cpu, figures = study.run_case(source, tmp_path / "copy", study.SETS["kit"], tmp_path / ".spiceinit", post)
    assert points > 40 and cpu >= 0 and figures == {"deck_figure": 2.0, "figure": 3.5}
    assert "reltol" not in (tmp_path / "copy/run.sp").read_text()


def test_failing_post_script_fails(tmp_path):
    source = tmp_path / "source"
    source.mkdir()
    (source / "run.sp").write_text("* rc\n.option reltol=1e-5\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n"
                                   "tran 1n 2n\n.endc\n.end\n")
    (source / "cells.spice").write_text("")
    (tmp_path / ".spiceinit").write_text("")
    with pytest.raises(SpiceError, match="post script failed"):
        study.run_case(source, tmp_path / "copy", {}, tmp_path / ".spiceinit", [sys.executable, "-c", "exit(2)"])


# ---- a partly extracted netlist ------------------------------------------------------------

CELLS = """* cells
.subckt inner a b
r1 a b 1k
.ends inner
.subckt outer a
xi a 0 inner
.ends outer
"""


def test_donor_subcircuit_replaces_its_namesake_only():
    donor = ".subckt inner a b\nr1 a n1 500\nr2 n1 b 500\nc1 n1 0 1f\n.ends inner\n"
    result = study.substitute(CELLS, donor)
    assert "r2 n1 b 500" in result and "r1 a b 1k" not in result
    assert ".subckt outer a\nxi a 0 inner\n.ends outer\n" in result


@pytest.mark.parametrize("donor,message", [
    (".subckt other a b\nr1 a b 1\n.ends other\n", "not in the netlist"),
    (".subckt inner b a\nr1 a b 1\n.ends inner\n", "ports differ"),
    ("* no subcircuit\n", "defines no subcircuit"),
])
def test_unfit_donor_fails(donor, message):
    with pytest.raises(SpiceError, match=message):
        study.substitute(CELLS, donor)


def test_benches_carry_the_sets_that_the_study_chose():
    from betony.column import dot_bench, patterns
    for options, name in ((patterns.OPTIONS, "reltol4"), (patterns.RW_OPTIONS, "reltol4kit"), (dot_bench.OPTIONS, "reltol4"),
                          (dot_bench.MC_OPTIONS, "reltol4kit")):
        assert study.retolerance(f".option {options}\n", study.SETS[name]) == f".option {options}\n"
