# =============================================================================
# test_datasheet.py  DDCC datasheet renderer
# =============================================================================
import re
import shutil
from pathlib import Path

import pytest

from betony.views import datasheet
from betony.views.datasheet import DatasheetError, Row, main

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/datasheet"
FIXTURE = ROOT / "tests/fixtures/datasheet"


@pytest.fixture
def run(tmp_path):
    """A copy of the hand-made run folder that a test may spoil."""
    folder = tmp_path / "run"
    shutil.copytree(CASE / "run", folder)
    return folder


def load(folder):
    return datasheet.load(folder, CASE / "config.toml", CASE / "crossings.toml", ROOT / "design/pins.toml",
                          ROOT / "cells/ddcc.spice", "ddcc", root=ROOT)


def rendered(folder, plots):
    return datasheet.render(load(folder), plots, "plots")


def table_line(text, name):
    """Cells of the first table line that starts with the row's name."""
    for line in text.splitlines():
        if line.startswith(f"| `{name}` |"):
            return [cell.strip() for cell in line.strip("|").split(" | ")]
    raise AssertionError(f"no line for {name}")


def replace(path, old, new):
    text = path.read_text()
    assert old in text, old
    path.write_text(text.replace(old, new, 1))


def row(low=None, high=None):
    return Row("r", "b.f", low, high, "", "", False, (), False, 0)


# ---- worst, least and greatest ---------------------------------------------------

@pytest.mark.parametrize("values", [[12.0, 13.5], [13.5, 12.0]])
def test_worst_of_an_upper_bound_is_the_largest(values):
    assert datasheet.worst(row(high=15), values) == 13.5


@pytest.mark.parametrize("values", [[2.25, 7.5], [7.5, 2.25]])
def test_worst_of_a_lower_bound_is_the_smallest(values):
    assert datasheet.worst(row(low=1), values) == 2.25


@pytest.mark.parametrize("values", [[0.97, 1.02], [1.02, 0.97]])
def test_worst_of_two_bounds_is_the_nearest_to_either(values):
    assert datasheet.worst(row(low=0.95, high=1.05), values) == 0.97


def test_a_value_just_past_the_limit_is_the_worst():
    assert datasheet.worst(row(high=15), [14.999, 15.001]) == 15.001
    assert datasheet.margin(row(high=15), 15.001) < 0 < datasheet.margin(row(high=15), 14.999)
    assert datasheet.margin(row(low=1), 0.999) < 0 < datasheet.margin(row(low=1), 1.001)


def test_mean_plus_three_sigma_by_hand():
    mean, sigma, three = datasheet.sample_statistics([1.0, 3.0, 2.0])
    assert (mean, sigma, three) == pytest.approx((2.0, 1.0, 5.0))


# ---- summary table against the csv -----------------------------------------------

def test_summary_holds_least_typical_and_greatest(run, tmp_path):
    text = rendered(run, tmp_path / "plots")
    cells = table_line(text, "idd")
    assert cells[2] == "at most 15 uA"
    assert cells[3:12] == ["12", "12", "13", "12.5", "12.5", "13.25", "13.25", "ss_hot", "met"]
    alpha = table_line(text, "alpha")
    assert alpha[3:11] == ["0.98", "1.01", "1.01", "0.97", "0.97", "1.04", "1.04", "ss_hot"]
    bandwidth = table_line(text, "bw_x")
    assert bandwidth[6:11] == ["2.25", "7.5", "7.5", "2.25", "ss_hot"]


def test_summary_figures_equal_the_csv(run, tmp_path):
    text = rendered(run, tmp_path / "plots")
    values = datasheet.read_values(run / "extracted.csv", "layout")
    for name in ("idd", "bw_x", "noise_y1"):
        found = [value.value for value in values if value.row == name]
        cells = table_line(text, name)
        assert float(cells[6]) == min(found)
        assert float(cells[8]) == max(found)


@pytest.mark.parametrize("order", [("0.97", "1.02"), ("1.02", "0.97")])
def test_typical_is_the_worst_at_tt_in_either_order(run, tmp_path, order):
    replace(run / "extracted.csv", "alpha,tt,0.97,,layout\nalpha,tt,1.02,,layout",
            f"alpha,tt,{order[0]},,layout\nalpha,tt,{order[1]},,layout")
    assert table_line(rendered(run, tmp_path / "plots"), "alpha")[7] == "0.97"


def test_a_row_over_mismatch_shows_its_samples(run, tmp_path):
    cells = table_line(rendered(run, tmp_path / "plots"), "tracking")
    assert cells[3:11] == ["0.5", "1.5", "2.5", "1", "2", "3", "5", "tt, 3sigma of 3 samples"]


def test_stretch_rows_and_layout_figures(run, tmp_path):
    text = rendered(run, tmp_path / "plots")
    area = table_line(text, "area")
    assert area[3:6] == ["-", "-", "-"] and area[-1] == "missed (stretch)"
    assert table_line(text, "noise_y1")[-1] == "met (stretch)"
    assert "100 um by 75 um, 7500 um2" in text


def test_crossing_table_takes_the_worst_at_each_corner(run, tmp_path):
    text = rendered(run, tmp_path / "plots")
    lines = {line.split(" | ")[0].strip("| "): line.strip("|").split(" | ") for line in text.splitlines()
             if line.startswith(("| tt_low |", "| ss_hot |", "| status |"))}
    assert [cell.strip() for cell in lines["tt_low"]] == ["tt_low", "12.25", "6.5", "0.985", "52"]
    assert [cell.strip() for cell in lines["status"]] == ["status", "met", "met", "met", "met (stretch)"]
    assert "| tt_low | mos_tt | 27 | 1.08 | typ | 0.8 uA | crossing |" in text


def test_plots_are_written(run, tmp_path):
    rendered(run, tmp_path / "plots")
    for name in ("corners", "response", "tracking"):
        text = (tmp_path / "plots" / f"{name}.svg").read_text()
        assert text.startswith("<?xml") and "<svg" in text


def test_render_is_repeatable(run, tmp_path):
    first = rendered(run, tmp_path / "one")
    second = rendered(run, tmp_path / "two")
    assert first == second
    for name in ("corners", "response", "tracking"):
        assert (tmp_path / "one" / f"{name}.svg").read_bytes() == (tmp_path / "two" / f"{name}.svg").read_bytes()


# ---- bad inputs ------------------------------------------------------------------

BAD_RUNS = [
    ("missing row", "extracted.csv", "idd,tt,12.5,uA,layout\nidd,ss_hot,13.25,uA,layout\n", "",
     "idd: no value after extraction"),
    ("missing schematic row", "schematic.csv", "bw_x,tt,7.0,MHz,schematic\nbw_x,ss_hot,2.0,MHz,schematic\n", "",
     "bw_x: no value on the schematic"),
    ("garbled value", "extracted.csv", "idd,tt,12.5,", "idd,tt,twelve,", "'twelve' is not a number"),
    ("not finite", "extracted.csv", "idd,tt,12.5,", "idd,tt,nan,", "not a finite number"),
    ("short line", "extracted.csv", "idd,tt,12.5,uA,layout", "idd,tt,12.5", "3 fields, expected 5"),
    ("bad header", "extracted.csv", "row,where,value,unit,netlist", "row,value", "first line"),
    ("wrong netlist", "extracted.csv", "idd,tt,12.5,uA,layout", "idd,tt,12.5,uA,schematic", "netlist 'schematic'"),
    ("judged figure not printed", "report.json", '"spec.idd": 13.25', '"spec.idd": 13.5',
     "figure 13.5 is not in the values"),
    ("no status", "report.json", '"name": "bw_x",', '"name": "other",', "bw_x: no status"),
    ("no area", "report.json", '"ddcc.area_um2": 7500.0,', "", "no figure ddcc.area_um2"),
    ("samples against report", "samples.csv", "layout,2,3.0", "layout,2,3.5", "differs from the report"),
    ("garbled sample", "samples.csv", "layout,2,3.0", "layout,2", "2 fields, expected 3"),
    ("no samples of a netlist", "samples.csv", "layout,1,1.0\nlayout,2,3.0\nlayout,3,2.0\n", "",
     "no samples of the layout"),
    ("garbled response", "response.csv", "tt,1e+06,-1.01", "tt,1e+06", "2 fields, expected 3"),
    ("crossing corner missing", "crossings.csv", "idd,tt_low,12.25,uA,layout\n", "", "no value at tt_low"),
    ("not a report", "report.json", '"checks"', '"other"', "not a signoff report, no 'checks'"),
    ("garbled report", "report.json", "{", "[{", "not valid JSON"),
    ("run record without commit", "run.toml", 'commit      = "0000000"\n', "", "no commit"),
]


@pytest.mark.parametrize("case, name, old, new, message", BAD_RUNS, ids=[case[0] for case in BAD_RUNS])
def test_bad_inputs_fail(run, tmp_path, case, name, old, new, message):
    replace(run / name, old, new)
    with pytest.raises(DatasheetError, match=re.escape(message)):
        rendered(run, tmp_path / "plots")


@pytest.mark.parametrize("name", ["extracted.csv", "schematic.csv", "crossings.csv", "report.json",
                                  "crossings_report.json", "samples.csv", "response.csv", "run.toml"])
def test_a_missing_file_fails(run, tmp_path, name):
    (run / name).unlink()
    with pytest.raises(DatasheetError, match="no such file"):
        rendered(run, tmp_path / "plots")


def test_the_command_fails_with_a_clear_error(run, tmp_path, capsys):
    (run / "extracted.csv").unlink()
    status = main(["render", str(run), "--config", str(CASE / "config.toml"),
                   "--crossing-config", str(CASE / "crossings.toml"),
                   "--plots", str(tmp_path / "plots"), "-o", str(tmp_path / "sheet.md")])
    assert status == 2
    assert "extracted.csv: no such file" in capsys.readouterr().err
    assert not (tmp_path / "sheet.md").exists()


# ---- collecting from run folders -------------------------------------------------

def run_folder(folder, samples, response):
    """A signoff run folder with the files that collect reads."""
    (folder / "spec").mkdir(parents=True)
    shutil.copyfile(CASE / "run/extracted.csv", folder / "spec/values.csv")
    shutil.copyfile(CASE / "run/report.json", folder / "report.json")
    for index, value in enumerate(samples, start=1):
        sample = folder / "spec/track" / f"tt_sample_{index}"
        sample.mkdir(parents=True)
        (sample / "run.log").write_text(f"No. of Data Rows : 41\nerr_mv = {value}\nerr_wide_mv = 9.0\n")
    for corner in datasheet.RESPONSE_CORNERS:
        path = folder / "spec/ac" / corner
        path.mkdir(parents=True)
        (path / "response.dat").write_text(response)


@pytest.fixture
def folders(tmp_path):
    runs = {}
    for name in ("extracted", "schematic", "crossings"):
        runs[name] = tmp_path / name
        runs[name].mkdir()
        run_folder(runs[name], [1.0, 3.0, 2.0], " 1.0e+03 -1.0e-02 \n 1.0e+06 -1.01e+00 \n")
    shutil.copyfile(CASE / "run/schematic.csv", runs["schematic"] / "spec/values.csv")
    shutil.copyfile(CASE / "run/crossings_report.json", runs["crossings"] / "report.json")
    (tmp_path / "ddcc.lef").write_text("MACRO ddcc\n  SIZE 100 BY 75 ;\nEND ddcc\n")
    return runs


def test_collect_gathers_samples_and_responses(folders, tmp_path):
    datasheet.collect(folders, tmp_path / "ddcc.lef", ["signoff run x"], tmp_path / "out")
    samples = datasheet.read_samples(tmp_path / "out/samples.csv")
    assert samples == {"schematic": [1.0, 3.0, 2.0], "layout": [1.0, 3.0, 2.0]}
    response = datasheet.read_response(tmp_path / "out/response.csv")
    assert response["tt"] == ([1e3, 1e6], [-0.01, -1.01])
    run = datasheet.read_toml(tmp_path / "out/run.toml")
    assert run["size_um"] == [100.0, 75.0] and run["commands"] == ["signoff run x"]
    assert re.fullmatch(r"[0-9a-f]{7}", run["commit"])


def test_samples_are_read_in_sample_order(folders, tmp_path):
    track = folders["extracted"] / "spec/track"
    for index in range(4, 11):
        (track / f"tt_sample_{index}").mkdir()
        (track / f"tt_sample_{index}" / "run.log").write_text(f"err_mv = {index}\n")
    values = [value for _, value in datasheet.sampled(folders["extracted"])]
    assert values == [1.0, 3.0, 2.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0]


@pytest.mark.parametrize("spoil, message", [
    (lambda runs: (runs["extracted"] / "spec/track/tt_sample_2/run.log").unlink(), "0 values of err_mv"),
    (lambda runs: (runs["extracted"] / "spec/track/tt_sample_2/run.log").write_text("err_mv = 1\nerr_mv = 2\n"),
     "2 values of err_mv"),
    (lambda runs: shutil.rmtree(runs["schematic"] / "spec/track"), "no mismatch samples"),
    (lambda runs: (runs["extracted"] / "spec/ac/ss_hot/response.dat").unlink(), "response.dat: no such file"),
    (lambda runs: (runs["extracted"] / "spec/ac/tt/response.dat").write_text("1e3\n"), "1 columns, expected 2"),
    (lambda runs: (runs["crossings"] / "report.json").write_text("not json"), "not valid JSON"),
    (lambda runs: (runs["schematic"] / "spec/values.csv").write_text("row,where\n"), "first line"),
])
def test_collect_fails_on_a_broken_run(folders, tmp_path, spoil, message):
    spoil(folders)
    with pytest.raises(DatasheetError, match=re.escape(message)):
        datasheet.collect(folders, tmp_path / "ddcc.lef", [], tmp_path / "out")


def test_collect_needs_the_lef_size(folders, tmp_path):
    (tmp_path / "ddcc.lef").write_text("MACRO ddcc\nEND ddcc\n")
    with pytest.raises(DatasheetError, match="no SIZE line"):
        datasheet.collect(folders, tmp_path / "ddcc.lef", [], tmp_path / "out")


# ---- the committed datasheet -----------------------------------------------------

def test_committed_datasheet_renders_from_its_fixture(tmp_path):
    inputs = datasheet.load(FIXTURE, ROOT / "signoff/ddcc.toml", ROOT / "signoff/ddcc_crossings.toml",
                            ROOT / "design/pins.toml", ROOT / "cells/ddcc.spice", "ddcc", root=ROOT)
    text = datasheet.render(inputs, tmp_path / "datasheet", "datasheet")
    assert text == (ROOT / "doc/ddcc_datasheet.md").read_text()
    for plot in ("corners", "response", "tracking"):
        assert (tmp_path / "datasheet" / f"{plot}.svg").read_bytes() == \
            (ROOT / "doc/datasheet" / f"{plot}.svg").read_bytes(), plot


def test_committed_datasheet_figure_equals_its_csv():
    text = (ROOT / "doc/ddcc_datasheet.md").read_text()
    values = datasheet.read_values(FIXTURE / "extracted.csv", "layout")
    noise = [value.value for value in values if value.row == "noise_y1"]
    assert float(table_line(text, "noise_y1")[8]) == pytest.approx(max(noise), rel=1e-4)
    worst = [value for value in values if value.row == "bw_x" and value.where == "ss_hot"]
    assert float(table_line(text, "bw_x")[9]) == pytest.approx(worst[0].value, rel=1e-4)


# ---- rerun difference ------------------------------------------------------------

def test_rerun_difference_by_hand(run):
    replace(run / "crossings.csv", "idd,tt,12.5,", "idd,tt,12.625,")
    inputs = load(run)
    assert datasheet.rerun_difference(inputs, datasheet.crossing_rows(inputs)) == pytest.approx(1.0)


def test_rerun_difference_leaves_out_small_figures(run):
    replace(run / "extracted.csv", "noise_y1,tt,50.0,", "noise_y1,tt,0.79,")
    replace(run / "crossings.csv", "noise_y1,tt,50.0,", "noise_y1,tt,0.5,")
    inputs = load(run)
    assert datasheet.rerun_difference(inputs, datasheet.crossing_rows(inputs)) == 0
    replace(run / "extracted.csv", "noise_y1,tt,0.79,", "noise_y1,tt,0.81,")
    inputs = load(run)
    assert datasheet.rerun_difference(inputs, datasheet.crossing_rows(inputs)) == pytest.approx(100 * 0.31 / 0.81)
