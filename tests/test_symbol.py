# =============================================================================
# test_symbol.py  xschem symbol and testbench against the DDCC ports
# =============================================================================
import random
import re
import shutil

import pytest

from betony import spice
from betony.views import symbol

PORTS = ["y1", "y2", "y3", "x", "z", "ibias", "vdd", "vss"]
SWAPPED = ["y2", "y1", "y3", "x", "z", "ibias", "vdd", "vss"]
IDD_UA = 12.15


def views(root, folder, edit=None):
    """A copy of the xschem folder, its symbol text passed through edit."""
    copy = folder / "xschem"
    shutil.copytree(root / "xschem", copy)
    if edit:
        path = copy / "ddcc.sym"
        path.write_text(edit(path.read_text()))
    return copy


def run(root, folder, views_folder, sym=None, cells=None):
    return symbol.main([str(views_folder / "ddcc_tb.sch"),
                        "--symbol", str(sym or views_folder / "ddcc.sym"),
                        "--spice", str(cells or root / "cells/ddcc.spice"),
                        "--instance", "xdut", "--folder", str(folder / "run")])


def fake_xschem(folder, monkeypatch, body):
    tool = folder / "bin" / "xschem"
    tool.parent.mkdir()
    tool.write_text(f"#!/bin/sh\n{body}\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", str(tool.parent))


# ---- committed views ----------------------------------------------------------

def test_committed_testbench_matches(root, tmp_path, capsys):
    assert run(root, tmp_path, root / "xschem") == 0
    output = capsys.readouterr().out
    assert output.count(" ok\n") == len(PORTS), output

    line = symbol.instance_line(tmp_path / "run" / "ddcc_tb.spice", "xdut")
    assert line == "xdut y1 y2 y3 x z ibias vdd GND ddcc"
    print(line)


def test_symbol_pins_in_netlist_order(root):
    assert symbol.symbol_pins(root / "xschem/ddcc.sym") == PORTS


def test_testbench_supply_current(root, tmp_path):
    text = symbol.netlist(root / "xschem/ddcc_tb.sch", tmp_path).read_text()
    assert re.search(r"^\.lib cornerMOSlv\.lib mos_tt$", text, re.M), text

    # The testbench names the corner libraries as the kit's .spiceinit finds
    # them, and this run's .spiceinit has no search path.
    deck = re.sub(r"^\.lib corner.*\n", "", text, flags=re.M)
    deck = deck.replace("\n.control\n", f"\n{spice.library_lines('mos_tt')}.control\n", 1)
    idd = spice.values(spice.run(deck, tmp_path, timeout=60))["idd_ua"]
    print(f"idd = {idd:.4g} uA")
    assert idd == pytest.approx(IDD_UA, rel=0.01)


# ---- symbols that do not match ---------------------------------------------------

def swap_y1_y2(text):
    return text.replace("name=y1 ", "name=@ ").replace("name=y2 ", "name=y1 ").replace("name=@ ", "name=y2 ")


def test_swapped_pins_fail(root, tmp_path, capsys):
    copy = views(root, tmp_path, swap_y1_y2)
    assert symbol.symbol_pins(copy / "ddcc.sym") == SWAPPED
    assert run(root, tmp_path, copy) == 1
    assert "pins y1, y2 do not match" in capsys.readouterr().err


def test_missing_pin_fails(root, tmp_path, capsys):
    copy = views(root, tmp_path, lambda text: re.sub(r"^B 5 .*name=vss .*\n", "", text, flags=re.M))
    assert symbol.symbol_pins(copy / "ddcc.sym") == PORTS[:-1]
    assert run(root, tmp_path, copy) == 1
    captured = capsys.readouterr()
    assert "8    vss      -        -        MISMATCH" in captured.out
    assert "pins vss do not match" in captured.err


def test_wrong_subcircuit_name_fails(root, tmp_path, capsys):
    copy = views(root, tmp_path, lambda text: text.replace("@pinlist ddcc", "@pinlist ddcc2"))
    assert run(root, tmp_path, copy) == 1
    assert "calls ddcc2, expected ddcc" in capsys.readouterr().err


# ---- inputs that cannot be read ----------------------------------------------------

@pytest.mark.parametrize("name", ["ddcc.sym", "ddcc_tb.sch", "xschemrc"])
def test_missing_file_fails(root, tmp_path, capsys, name):
    copy = views(root, tmp_path)
    (copy / name).unlink()
    assert run(root, tmp_path, copy) == 2
    assert "no such" in capsys.readouterr().err


@pytest.mark.parametrize("text,match", [
    (random.Random(7).randbytes(512).decode("latin-1"), "not an xschem file|not a text file|unknown element"),
    ("v {xschem version=3.4.7 file_version=1.2}\nK {type=primitive\nB 5 0 0 1 1 {name=a}\n", "brace not closed"),
    ("v {xschem version=3.4.7 file_version=1.2}\nB 5 0 0 1 1\nL 4 0 0 1 1 {}\n", "ends early"),
    ("K {type=primitive}\nB 5 0 0 1 1 {name=a}\n", "no xschem version line"),
    ("v {xschem version=3.4.7 file_version=1.2}\nL 4 0 0 1 1 {}\n", "no pins"),
    ("v {xschem version=3.4.7 file_version=1.2}\nB 5 0 0 1 1 {dir=in}\n", "has no name"),
    ("v {xschem version=3.4.7 file_version=1.2}\nB 5 0 0 1 1 {name=a sim_pinnumber=1}\nB 5 0 0 1 1 {name=b}\n",
     "1 of 2 pins"),
    ("v {xschem version=3.4.7 file_version=1.2}\nB 5 0 0 1 1 {name=a sim_pinnumber=1}\n"
     "B 5 0 0 1 1 {name=b sim_pinnumber=1}\n", "repeat"),
])
def test_garbled_symbol_fails(root, tmp_path, capsys, text, match):
    copy = views(root, tmp_path, lambda _: text)
    with pytest.raises(symbol.SymbolError, match=match):
        symbol.symbol_pins(copy / "ddcc.sym")
    assert run(root, tmp_path, copy) == 2
    assert re.search(match, capsys.readouterr().err)


def test_spice_without_subcircuit_fails(root, tmp_path, capsys):
    cells = tmp_path / "cells.spice"
    cells.write_text("* cells\n.subckt other a b\n.ends\n")
    assert run(root, tmp_path, root / "xschem", cells=cells) == 2
    assert "0 subcircuits named ddcc" in capsys.readouterr().err


@pytest.mark.parametrize("body,match", [
    ("exit 1", "exited 1"),
    ("exit 0", "wrote no netlist"),
])
def test_xschem_failure_fails(root, tmp_path, monkeypatch, capsys, body, match):
    fake_xschem(tmp_path, monkeypatch, body)
    assert run(root, tmp_path, root / "xschem") == 2
    assert match in capsys.readouterr().err


def test_missing_device_symbol_fails(root, tmp_path):
    copy = views(root, tmp_path)
    bench = copy / "ddcc_tb.sch"
    bench.write_text(bench.read_text().replace("{capa.sym}", "{nothere.sym}"))
    with pytest.raises(symbol.SymbolError, match="did not find the symbols of cx"):
        symbol.netlist(bench, tmp_path / "run")


def test_xschem_missing_fails(root, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(symbol.SymbolError, match="not on PATH"):
        symbol.netlist(root / "xschem/ddcc_tb.sch", tmp_path)


def test_netlist_runs_with_its_own_home(root, tmp_path, monkeypatch):
    monkeypatch.setenv("HOME", str(tmp_path / "nowhere"))
    symbol.netlist(root / "xschem/ddcc_tb.sch", tmp_path / "run")
    assert (tmp_path / "run" / "home" / ".xschem").is_dir()
    assert not (tmp_path / "nowhere").exists()


# ---- instance lines ----------------------------------------------------------------

def test_instance_line_joins_continuations(tmp_path):
    netlist = tmp_path / "tb.spice"
    netlist.write_text("** tb\nxdut y1 y2 y3 x\n+ z ibias vdd 0\n  + ddcc\nvsup vdd 0 1.2\n.end\n")
    line = symbol.instance_line(netlist, "xdut")
    assert symbol.instance_nets(line) == (PORTS[:-1] + ["0"], "ddcc")


@pytest.mark.parametrize("text,match", [
    ("** tb\n*  xdut -  ddcc  IS MISSING !!!!\n.end\n", "did not find the symbol"),
    ("** tb\nvsup vdd 0 1.2\n.end\n", "0 lines of instance xdut"),
    ("** tb\nxdut a ddcc\nxdut b ddcc\n.end\n", "2 lines of instance xdut"),
    ("** tb\nxdut\n.end\n", "has no nets"),
])
def test_bad_instance_line_fails(tmp_path, text, match):
    netlist = tmp_path / "tb.spice"
    netlist.write_text(text)
    with pytest.raises(symbol.SymbolError, match=match):
        symbol.instance_nets(symbol.instance_line(netlist, "xdut"))


# ---- comparison --------------------------------------------------------------------

def bad(rows):
    return [port or pin for _, port, pin, _, good in rows if not good]


@pytest.mark.parametrize("first,second", [(PORTS, SWAPPED), (SWAPPED, PORTS), (PORTS, PORTS[:-1]),
                                          (PORTS[:-1], PORTS)])
def test_unequal_lists_fail_in_both_orders(first, second):
    assert bad(symbol.compare(first, second, first))
    assert bad(symbol.compare(first, first, second))


def test_grounded_port_may_be_ground_net():
    for ground in ("0", "GND", "gnd", "vss"):
        assert not bad(symbol.compare(PORTS, PORTS, PORTS[:-1] + [ground]))
    assert bad(symbol.compare(PORTS, PORTS, PORTS[:-1] + ["vdd"])) == ["vss"]
    assert bad(symbol.compare(PORTS, PORTS, ["0"] + PORTS[1:])) == ["y1"]
    assert bad(symbol.compare(PORTS, PORTS, PORTS[:-1] + ["0"], grounded=())) == ["vss"]
