# =============================================================================
# test_extraction.py  net capacitance comparison of two extractions
# =============================================================================
import gzip
import re

import pytest

from betony.checks import extraction
from betony.checks.extraction import ExtractionError, NetCap, Row
from betony.column import layout as column_layout

CASES = "tests/cases/extraction"
FIXTURES = "tests/fixtures/extraction"
CELLS = ("ddcc", "cim_column", "cim_readout")


@pytest.fixture
def signoff(root):
    return extraction.read_netlist(root / CASES / "signoff.spice", "cell")


@pytest.fixture
def kpex(root):
    return extraction.read_netlist(root / CASES / "kpex.spice", "cell")


def edited(root, tmp_path, name, old, new):
    text = (root / CASES / name).read_text()
    assert old in text, old
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


def row(reference, other):
    return Row("n", "n", NetCap(reference * 1e-15, 0.0), NetCap(other * 1e-15, 0.0))


# ---- reading ----------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [("3f", 3e-15), ("2e-15", 2e-15), ("1.5p", 1.5e-12), ("26u", 26e-6),
                                         ("4meg", 4e6), ("12.5", 12.5), ("0.25fF", 0.25e-15)])
def test_values_with_their_suffix(text, value):
    assert extraction.number(text) == pytest.approx(value)


def test_garbled_value_fails():
    with pytest.raises(ExtractionError, match="not a number"):
        extraction.number("3.x5f")


def test_pieces_and_escapes_name_one_net():
    assert extraction.net_name("x__label3xt2") == "x"
    assert extraction.net_name("ng__a_n7826_5344t10") == "ng"
    assert extraction.net_name("\\$13") == "$13"


def test_ports_devices_and_capacitors(signoff, kpex):
    assert signoff.ports == ["a", "b", "vdd", "vss"]
    assert len(signoff.devices) == 4 and len(signoff.capacitors) == 7
    assert [device.model for device in kpex.devices] == ["sg13_lv_nmos"] * 2 + ["sg13_lv_pmos"] * 2 + ["cap_cmim"]
    assert kpex.devices[1].nets == ["$7", "a", "vss", "vss"]
    assert len(kpex.capacitors) == 6


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ExtractionError, match="no such file"):
        extraction.read_netlist(tmp_path / "none.spice", "cell")


def test_missing_subcircuit_fails(root):
    with pytest.raises(ExtractionError, match="no subcircuit ddcc"):
        extraction.read_netlist(root / CASES / "signoff.spice", "ddcc")


def test_garbled_capacitor_fails(root, tmp_path):
    path = edited(root, tmp_path, "signoff.spice", "Cw3 b vss 1f", "Cw3 b vss 1.x0f")
    with pytest.raises(ExtractionError, match="unparsed line"):
        extraction.read_netlist(path, "cell")


def test_garbled_resistor_fails(root, tmp_path):
    path = edited(root, tmp_path, "signoff.spice", "Rw0 a a__t1 12.5", "Rw0 a a__t1 twelve")
    with pytest.raises(ExtractionError, match="not a number"):
        extraction.read_netlist(path, "cell")


def test_unknown_line_fails(root, tmp_path):
    path = edited(root, tmp_path, "kpex.spice", "Cext_4 b vss 0.4f", "Cext_4 b vss 0.4f\n.include other.spice")
    with pytest.raises(ExtractionError, match="unparsed line"):
        extraction.read_netlist(path, "cell")


# ---- sums and matching ------------------------------------------------------------------

def test_split_net_summed_over_its_pieces(signoff):
    caps = extraction.net_caps(signoff)
    assert caps["a"].ground == pytest.approx(3e-15)
    assert caps["a"].coupling == pytest.approx(3.5e-15)
    assert caps["a"].others == pytest.approx({"vss": 3e-15, "b": 2e-15, "inner": 1.5e-15})
    assert caps["inner"].total == pytest.approx(2e-15)


def test_name_lookup_alone_misses_the_pieces(root):
    text = (root / CASES / "signoff.spice").read_text()
    by_name = sum(extraction.number(words[3]) for words in map(str.split, text.splitlines())
                  if words and words[0].startswith("Cw") and "a" in words[1:3] and words[1] != words[2].split("__")[0])
    assert by_name == pytest.approx(4.5e-15)


def test_inner_net_found_by_its_devices(signoff, kpex):
    assert extraction.match_net(signoff, kpex, "inner") == "$7"
    assert extraction.match_net(signoff, kpex, "a") == "a"


def test_inner_net_without_a_match_fails(signoff, kpex):
    with pytest.raises(ExtractionError, match="0 nets connect the devices of other"):
        extraction.match_net(signoff, kpex, "other")


def test_inner_net_with_two_matches_fails(root, tmp_path, signoff):
    path = edited(root, tmp_path, "kpex.spice", "X$4 vdd \\$9 b vdd sg13_lv_pmos w=1e-06 l=2e-06",
                  "X$4 vdd \\$9 b vdd sg13_lv_pmos w=1e-06 l=2e-06\nX$6 \\$8 a vss vss sg13_lv_nmos w=2e-06 l=5e-07\n"
                  "X$7 vdd \\$8 b vdd sg13_lv_pmos w=1e-06 l=1e-06")
    twice = extraction.read_netlist(path, "cell")
    with pytest.raises(ExtractionError, match="2 nets connect the devices of inner"):
        extraction.match_net(signoff, twice, "inner")


def test_port_in_one_netlist_only_fails(root, tmp_path, signoff):
    path = tmp_path / "kpex.spice"
    path.write_text(re.sub(r"\bb\b", "bb", (root / CASES / "kpex.spice").read_text()))
    with pytest.raises(ExtractionError, match="devices of b"):
        extraction.compare(signoff, extraction.read_netlist(path, "cell"), ["b"])


def test_net_missing_from_the_reference_fails(signoff, kpex):
    with pytest.raises(ExtractionError, match="no net nowhere"):
        extraction.compare(signoff, kpex, ["nowhere"])


def test_compare_rows(signoff, kpex):
    rows = {row.net: row for row in extraction.compare(signoff, kpex, signoff.ports + ["inner"])}
    assert rows["a"].difference == pytest.approx(-20.0)
    assert rows["b"].difference == pytest.approx(100 * (2.2 - 3.25) / 3.25)
    assert rows["vss"].difference == pytest.approx(100 * (3.3 - 4.5) / 4.5)
    assert rows["inner"].other_name == "$7"
    assert rows["b"].flagged() and not rows["a"].flagged()


# ---- limit and worst ---------------------------------------------------------------------

@pytest.mark.parametrize("other, flagged", [(130.1, True), (129.9, False), (69.9, True), (70.1, False)])
def test_limit_of_thirty_per_cent(other, flagged):
    assert row(100, other).flagged() is flagged


def test_zero_reference():
    assert row(0, 0).difference == 0
    assert row(0, 1).flagged()


def test_worst_in_both_orders():
    small, large = Row("p", "p", NetCap(1e-15), NetCap(1.1e-15)), Row("q", "q", NetCap(1e-15), NetCap(0.6e-15))
    assert extraction.worst([small, large]).net == "q"
    assert extraction.worst([large, small]).net == "q"


def test_worst_of_nothing_fails():
    with pytest.raises(ExtractionError):
        extraction.worst([])


# ---- fixture, table and command line -------------------------------------------------------

def test_fixture_round_trip(signoff, kpex, tmp_path, monkeypatch):
    rows = extraction.compare(signoff, kpex, signoff.ports)
    path = tmp_path / "cell.toml"
    extraction.write_fixture(path, "cell", rows, ["kpex extract"], "abc1234", "0.11.1")
    cell, commit, read = extraction.read_fixture(path)
    assert (cell, commit) == ("cell", "abc1234")
    assert extraction.table(read) == extraction.table(rows)


def test_garbled_fixture_fails(tmp_path):
    path = tmp_path / "cell.toml"
    path.write_text('cell = "cell"\ncommit = "abc"\n[[net]]\nname = "a"\n')
    with pytest.raises(ExtractionError, match="missing"):
        extraction.read_fixture(path)


def test_command_line(root, capsys):
    status = extraction.main(["compare", "--cell", "cell", "--signoff", str(root / CASES / "signoff.spice"),
                              "--kpex", str(root / CASES / "kpex.spice"), "--inner", "inner", "--detail", "a"])
    output = capsys.readouterr().out
    assert status == 0
    assert "| b | 1.00 | 2.25 | 3.25 | 0.40 | 1.80 | 2.20 | -32.3 % (over 30 %) |" in output
    assert "| a | 3.00 | 3.50 | 6.50 | 2.40 | 2.80 | 5.20 | -20.0 % |" in output
    assert re.search(r"inner\s+1\.500\s+1\.200", output)
    assert "largest difference: b -32.3 %, 1 of 5 nets over 30 %" in output


def test_command_line_fails_on_a_garbled_netlist(root, tmp_path, capsys):
    path = edited(root, tmp_path, "kpex.spice", "Cext_1 a b 1.6f", "Cext_1 a b 1,6f")
    status = extraction.main(["compare", "--cell", "cell", "--signoff", str(root / CASES / "signoff.spice"),
                              "--kpex", str(path)])
    assert status == 2
    assert "unparsed line" in capsys.readouterr().err


# ---- committed comparison ---------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_extraction_note_holds_each_table(root, cell):
    name, commit, rows = extraction.read_fixture(root / FIXTURES / f"{cell}.toml")
    assert name == cell
    note = (root / "doc" / "extraction.md").read_text()
    assert extraction.table(rows) in note
    assert commit in note


def test_kit_coefficients_of_metal2():
    found = extraction.kit_coefficients("metal2")
    assert found["area"] > 0 and found["perimeter"] > 0 and found["sidewall"][0] > 0


def test_kit_coefficients_of_an_unknown_layer_fail():
    with pytest.raises(ExtractionError, match="no nominal defaultareacap of metal9"):
        extraction.kit_coefficients("metal9")


def test_bitline_against_hand_calculation(root):
    """bl of cim_column: a Metal2 track the column's height, between the vss
    and vdd tracks, by area, perimeter and sidewall times the kit's rules."""
    _, cell = column_layout.build(root / "design" / "column.toml")
    tracks = cell.tracks()
    width = column_layout.TRACK / 1000
    gaps = [(tracks["bl"] - tracks["vss"]) / 1000 - width, (tracks["vdd"] - tracks["bl"]) / 1000 - width]
    assert gaps == pytest.approx([0.25, 0.62])
    _, ties = column_layout.stack(16, cell.height)
    length = (ties[-1] + column_layout.tie_height()) / 1000
    assert length == pytest.approx(29.9)

    metal2 = extraction.kit_coefficients("metal2")
    coefficient, offset = metal2["sidewall"]
    sidewall = sum(length * coefficient / (gap + offset) for gap in gaps)
    hand = (sidewall + width * length * metal2["area"] + 2 * (width + length) * metal2["perimeter"]) * 1e-18
    assert hand == pytest.approx(10.0e-15, rel=0.01)

    _, _, rows = extraction.read_fixture(root / FIXTURES / "cim_column.toml")
    bitline = next(row for row in rows if row.net == "bl")
    for total in (bitline.reference.total, bitline.other.total):
        assert 0.67 < total / hand < 1.5


# ---- klayout-pex capacitance report ----------------------------------------------------------

def report(root, tmp_path, old=None, new=None):
    text = (root / CASES / "report.xml").read_text()
    if old:
        assert old in text, old
        text = text.replace(old, new, 1)
    path = tmp_path / "report.rdb.gz"
    with gzip.open(path, "wt", encoding="utf-8") as handle:
        handle.write(text)
    return path


def test_sidewalls_by_layer_pair_and_spacing(root, tmp_path):
    found = extraction.sidewalls(report(root, tmp_path))
    assert found == {("Metal4", "vss", "y1", 0.3): pytest.approx([40.0, 4.4]),
                     ("Metal2", "vss", "y1", 0.21): pytest.approx([1.5, 0.2])}


def test_garbled_sidewall_item_fails(root, tmp_path):
    path = report(root, tmp_path, "distance 0.21 µm", "spacing 0.21 µm")
    with pytest.raises(ExtractionError, match="unparsed sidewall item"):
        extraction.sidewalls(path)


def test_report_without_sidewalls_fails(root, tmp_path):
    path = tmp_path / "report.rdb.gz"
    with gzip.open(path, "wt") as handle:
        handle.write("<report-database><items></items></report-database>")
    with pytest.raises(ExtractionError, match="no sidewall item"):
        extraction.sidewalls(path)


def test_missing_report_fails(tmp_path):
    with pytest.raises(ExtractionError, match="not a readable report"):
        extraction.sidewalls(tmp_path / "none.rdb.gz")
