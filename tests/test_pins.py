# =============================================================================
# test_pins.py  pin table and subcircuit port reader
# =============================================================================
import pytest

from betony.views.pins import PinError, read_pins, subckt_ports

PORTS = ["y1", "y2", "y3", "x", "z", "ibias", "vdd", "vss"]


def edited(tmp_path, root, old, new):
    text = (root / "design/pins.toml").read_text()
    assert old in text, old
    path = tmp_path / "pins.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_the_table_follows_the_port_order(root):
    ports = subckt_ports(root / "cells/ddcc.spice", "ddcc")
    assert ports == PORTS
    pins = read_pins(root / "design/pins.toml", "ddcc", list(reversed(ports)))
    assert [pin["name"] for pin in pins] == list(reversed(PORTS))
    assert pins[0]["use"] == "ground" and pins[1]["use"] == "power"


@pytest.mark.parametrize("old, new, message", [
    ('direction = "output"', 'direction = "out"', "direction 'out'"),
    ('use       = "power"', 'use       = "supply"', "use 'supply'"),
    ('about     = "supply"', "", "needs exactly the keys"),
    ('range     = "0 V"', 'range     = ""', "range must be a text"),
    ("[ddcc.vss]", "[ddcc.gnd]", "missing ['vss'], not ports ['gnd']"),
    ("[ddcc.y1]", "[ddcc.y1", "not valid TOML"),
])
def test_a_bad_table_fails(tmp_path, root, old, new, message):
    with pytest.raises(PinError, match=message.replace("[", r"\[").replace("]", r"\]")):
        read_pins(edited(tmp_path, root, old, new), "ddcc", PORTS)


def test_a_missing_table_or_cell_fails(tmp_path, root):
    with pytest.raises(PinError, match="no such file"):
        read_pins(tmp_path / "none.toml", "ddcc", PORTS)
    with pytest.raises(PinError, match="no pins of cell other"):
        read_pins(root / "design/pins.toml", "other", PORTS)


def test_ports_across_continuation_lines(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("* title\n.subckt cell a b\n+ c d w=1\nr1 a b 1\n.ends\n")
    assert subckt_ports(path, "cell") == ["a", "b", "c", "d"]
    path.write_text("* title\n.subckt other a b\n.ends\n")
    with pytest.raises(PinError, match="0 subcircuits named cell"):
        subckt_ports(path, "cell")
