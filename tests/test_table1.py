# =============================================================================
# test_table1.py  width sweeps and their directions
# =============================================================================
import pytest

from betony import spice
from betony.analysis.table1 import (FIGURES, GROUPS, PAPER, StudyError, compare, direction, measure, read_paper,
                                    scaled, sweep)

SCHEMATIC = """.subckt ddcc y1 y2 y3 x z ibias vdd vss
XM9_1 x ng vdd vdd sg13_lv_pmos w=4.5u l=1.5u ng=1
XM9_2 x ng vdd vdd sg13_lv_pmos w=4.5u l=1.5u ng=1
XM10_1 z ng vdd vdd sg13_lv_pmos w=4.5u l=1.5u ng=1
.ends
"""


# ---- netlist ------------------------------------------------------------------------

def test_scaled_touches_only_the_named_device():
    lines = scaled(SCHEMATIC, ("M9",), 0.5).splitlines()
    assert lines[1].endswith("w=2.25u l=1.5u ng=1") and lines[2].endswith("w=2.25u l=1.5u ng=1")
    assert lines[3].endswith("w=4.5u l=1.5u ng=1")


def test_scaled_without_the_device_fails():
    with pytest.raises(StudyError, match="no device M7"):
        scaled(SCHEMATIC, ("M9", "M7"), 2.0)


# ---- directions ------------------------------------------------------------------------

@pytest.mark.parametrize("end,expected", [(1.049, "none"), (1.051, "up"), (0.951, "none"), (0.949, "down")])
def test_direction_just_inside_and_past_flat(end, expected):
    assert direction([1.0, 1.0, end], 1.0) == expected


@pytest.mark.parametrize("values,width,expected", [([1.0, 2.0], "up", "up"), ([2.0, 1.0], "up", "down"),
                                                   ([1.0, 2.0], "down", "down"), ([2.0, 1.0], "down", "up")])
def test_direction_follows_the_width_in_both_orders(values, width, expected):
    assert direction(values, 1.5, width) == expected


@pytest.mark.parametrize("values,expected", [([1.0, 1.1, 1.0], "rise, fall"), ([1.1, 1.0, 1.1], "fall, rise"),
                                             ([1.0, 1.019, 1.0], "none")])
def test_direction_of_a_turn(values, expected):
    assert direction(values, 1.0) == expected


@pytest.mark.parametrize("values,design,width", [([1.0], 1.0, "up"), ([1.0, 2.0], 0.0, "up"),
                                                 ([1.0, 2.0], 1.0, "sideways")])
def test_direction_without_a_sweep_fails(values, design, width):
    with pytest.raises(StudyError):
        direction(values, design, width)


# ---- the paper's table -------------------------------------------------------------------

def test_paper_table_has_every_group():
    paper = read_paper()
    assert set(paper) == set(GROUPS)
    assert paper["M10"]["alpha"] == "up" and paper["M7, M8"]["width"] == "down"


@pytest.mark.parametrize("edit", ['group   = "M9"', 'alpha   = "up"', "[[row]]"])
def test_garbled_paper_table_fails(tmp_path, edit):
    text = PAPER.read_text()
    replacement = {'group   = "M9"': 'group   = "M99"', 'alpha   = "up"': 'alpha   = "upward"',
                   "[[row]]": "[[row]"}[edit]
    path = tmp_path / "table1.toml"
    path.write_text(text.replace(edit, replacement, 1))
    with pytest.raises(StudyError):
        read_paper(path)
    with pytest.raises(StudyError, match="not readable"):
        read_paper(tmp_path / "none.toml")


def test_compare_lists_each_disagreement():
    paper = read_paper()
    low = dict.fromkeys(FIGURES, 1.0)
    table = {"M10": {1.0: low, 2.0: dict(low, alpha=2.0, rz=0.5)}}
    rows, findings = compare(paper, table)
    assert rows[0][2]["alpha"] == "up" and rows[0][2]["rz"] == "down" and rows[0][2]["i_noise"] == "none"
    assert len(findings) == 2 and all("M10" in finding for finding in findings)
    assert any("I-noise reads –" in finding for finding in findings)
    assert any("BW of Z reads –" in finding for finding in findings)


# ---- one sweep on the schematic -------------------------------------------------------------

def test_garbled_cell_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* no DDCC here\n")
    with pytest.raises(spice.SpiceError):
        measure(cells, tmp_path / "run")


def test_m10_sweep_short_form(root, tmp_path):
    table = sweep(root / "cells/ddcc.spice", ["M10"], (1.0, 2.0), tmp_path)
    design, wide = table["M10"][1.0], table["M10"][2.0]
    assert design["alpha"] == pytest.approx(1.0, abs=0.02)
    assert wide["alpha"] == pytest.approx(2.0, rel=0.05)
    assert wide["i_noise"] < design["i_noise"] and wide["rz"] < design["rz"]
    assert wide["v_noise"] == pytest.approx(design["v_noise"], rel=0.02)
    rows, _ = compare(read_paper(), table)
    assert rows[0][2]["alpha"] == "up" and rows[0][2]["i_noise"] == "down"


def test_bw_z_against_a_step_response(root, tmp_path):
    # second simulation: 0.35 over the 10 to 90 % rise of IZ after a 0.2 uA step of IX
    bench = tmp_path / "step_bench.sp"
    text = (root / "benches/ddcc/bw_z.sp").read_text()
    assert "ix     0 x dc 0 ac 1" in text
    bench.write_text(text.replace("ix     0 x dc 0 ac 1", "ix     0 x pulse(0 0.2u 100n 1n 1n 2u 4u)"))
    control = ("tran 0.5n 1.5u\nlet iz = v(nz)[0] - v(nz)\nmeas tran t10 when iz=0.02e-6 rise=1\n"
               "meas tran t90 when iz=0.18e-6 rise=1\nlet bw_step_mhz = 0.35 / (t90 - t10) / 1e6\nprint bw_step_mhz\n")
    deck = spice.bench_deck(bench, root / "cells/ddcc.spice", control=control)
    step = spice.values(spice.run(deck, tmp_path, "step.sp"))["bw_step_mhz"]
    ac = spice.figures(spice.run(spice.bench_deck(root / "benches/ddcc/bw_z.sp", root / "cells/ddcc.spice"),
                                 tmp_path, "bw_z.sp"))["bw_z_mhz"][0]
    assert step == pytest.approx(ac, rel=0.3)
