# =============================================================================
# test_lef.py  LEF abstract writer
# =============================================================================
from pathlib import Path

import klayout.db as kdb
import pytest

from betony import tech
from betony.ddcc import layout as ddcc_layout
from betony.views import lef
from conftest import UNREADABLE, unreadable_gds

ROOT = Path(__file__).resolve().parents[1]
PORTS = ["y1", "y2", "y3", "x", "z", "ibias", "vdd", "vss"]


def parse(text):
    """The macro of a LEF text: size, origin, pins in order and obstructions."""
    words = text.replace(";", " ; ").split()
    macro = {"pins": {}, "obs": []}
    shapes, layer, at = None, None, 0
    while at < len(words):
        word = words[at]
        if word == "PIN":
            pin = {"rects": []}
            macro["pins"][words[at + 1]] = pin
            at += 2
        elif word in ("DIRECTION", "USE") and shapes is None:
            pin[word.lower()] = words[at + 1]
            at += 3
        elif word == "PORT":
            shapes, at = pin["rects"], at + 1
        elif word == "OBS":
            shapes, at = macro["obs"], at + 1
        elif word == "END" and shapes is not None:
            shapes, at = None, at + 1
        elif word == "LAYER" and shapes is not None:
            layer, at = words[at + 1], at + 3
        elif word == "RECT":
            values = [round(float(value) * 1000) for value in words[at + 1:at + 5]]
            shapes.append((layer, kdb.Box(*values)))
            at += 6
        elif word == "SIZE":
            macro["size"] = (round(float(words[at + 1]) * 1000), round(float(words[at + 3]) * 1000))
            at += 5
        elif word == "ORIGIN":
            macro["origin"] = (round(float(words[at + 1]) * 1000), round(float(words[at + 2]) * 1000))
            at += 4
        else:
            at += 1
    return macro


def layer_region(shapes, name):
    return kdb.Region([box for layer, box in shapes if layer == name])


def run(gds, output, cell="ddcc", pins=ROOT / "design/pins.toml", spice=ROOT / "cells/ddcc.spice"):
    return lef.main([str(gds), "--cell", cell, "--pins", str(pins), "--spice", str(spice), "-o", str(output)])


# ---- the DDCC ------------------------------------------------------------------------

@pytest.fixture(scope="module")
def ddcc(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ddcc")
    gds = folder / "ddcc.gds"
    assert ddcc_layout.main([str(ROOT / "design/ddcc.toml"), "-o", str(gds)]) == 0
    assert run(gds, folder / "ddcc.lef") == 0
    layout = kdb.Layout()
    layout.read(str(gds))
    return gds, layout, (folder / "ddcc.lef").read_text()


def test_ddcc_pins_in_port_order(ddcc):
    _, _, text = ddcc
    pins = parse(text)["pins"]
    assert list(pins) == PORTS
    assert pins["x"]["direction"] == "INOUT" and pins["z"]["direction"] == "OUTPUT"
    assert pins["y1"]["direction"] == "INPUT" and pins["y1"]["use"] == "ANALOG"
    assert pins["vdd"]["use"] == "POWER" and pins["vss"]["use"] == "GROUND"


def test_ddcc_pin_rects_are_the_pin_shapes(ddcc):
    _, layout, text = ddcc
    shapes = layout.top_cell().shapes(layout.layer(*tech.METAL3_PIN))
    boxes = [shape.box for shape in shapes.each(kdb.Shapes.SBoxes)]
    drawn = {}
    for shape in shapes.each(kdb.Shapes.STexts):
        point = shape.text.trans.disp.to_p()
        drawn[shape.text.string] = [("Metal3", box) for box in boxes if box.contains(point)]
    assert {name: pin["rects"] for name, pin in parse(text)["pins"].items()} == drawn


def test_ddcc_size_is_the_bounding_box(ddcc):
    _, layout, text = ddcc
    macro = parse(text)
    bbox = layout.top_cell().bbox()
    assert macro["size"] == (bbox.width(), bbox.height())
    assert macro["origin"] == (-bbox.left, -bbox.bottom)
    assert "CLASS BLOCK ;" in text and "SYMMETRY X Y ;" in text and "SITE" not in text


def test_ddcc_metal_is_covered(ddcc):
    _, layout, text = ddcc
    macro = parse(text)
    pins = [shape for pin in macro["pins"].values() for shape in pin["rects"]]
    top = layout.top_cell()
    drawn = 0
    for name, spec, _ in lef.ROUTING:
        metal = kdb.Region(top.begin_shapes_rec(layout.layer(*spec)))
        drawn += not metal.is_empty()
        assert (metal - layer_region(pins + macro["obs"], name)).is_empty(), name
    assert drawn == 6


def test_ddcc_obstructions_leave_the_pins_open(ddcc):
    _, _, text = ddcc
    macro = parse(text)
    pins = [shape for pin in macro["pins"].values() for shape in pin["rects"]]
    for name, _, _ in lef.ROUTING:
        obstructions = layer_region(macro["obs"], name)
        assert (obstructions & layer_region(pins, name)).is_empty(), name

    # open exactly the least space around each pin, the pads having no Metal3 wire
    own = layer_region(pins, "Metal3")
    space = round(tech.rule("Mn.b") * 1000)
    obstructions = layer_region(macro["obs"], "Metal3")
    assert (obstructions & (own.sized(space) - own)).is_empty()
    assert not (obstructions & (own.sized(space + 1) - own)).is_empty()


def test_ddcc_header_names_the_generator(ddcc):
    gds, _, text = ddcc
    head = text.splitlines()[:2]
    assert all(line.startswith("#") for line in head)
    assert "python3 -m betony.views.lef" in head[0] and str(gds) in " ".join(head)
    assert "Do not edit" in head[1]


def test_two_builds_are_identical(tmp_path):
    gds, output = tmp_path / "ddcc.gds", tmp_path / "ddcc.lef"
    texts = []
    for _ in range(2):
        assert ddcc_layout.main([str(ROOT / "design/ddcc.toml"), "-o", str(gds)]) == 0
        assert run(gds, output) == 0
        texts.append(output.read_bytes())
    assert texts[0] == texts[1]


# ---- a small hand-drawn cell --------------------------------------------------------

PINS = """
[tiny.a]
direction = "input"
use       = "signal"
nominal   = "0 V"
range     = "0 V"
about     = "input"

[tiny.b]
direction = "output"
use       = "analog"
nominal   = "0 V"
range     = "0 V"
about     = "output"
"""

SPICE = ".subckt tiny a b\nr1 a b 1k\n.ends\n"

TINY_LEF = """\
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO tiny
  CLASS BLOCK ;
  FOREIGN tiny ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.000 BY 1.300 ;
  SYMMETRY X Y ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.000 1.000 0.300 ;
    END
  END a
  PIN b
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.000 1.000 1.300 ;
    END
  END b
  OBS
    LAYER Metal1 ;
      RECT 0.500 0.500 2.500 0.700 ;
    LAYER Metal3 ;
      RECT 0.000 0.510 1.210 0.790 ;
      RECT 1.000 0.000 3.000 0.300 ;
      RECT 1.210 0.300 3.000 1.300 ;
  END
END tiny

END LIBRARY
"""


def draw_tiny(labels=(("a", 500, 150), ("b", 500, 1150)), pins=((0, 0, 1000, 300), (0, 1000, 1000, 1300))):
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("tiny")
    metal3, pin3 = layout.layer(*tech.METAL3), layout.layer(*tech.METAL3_PIN)
    for box in (kdb.Box(0, 0, 3000, 300), kdb.Box(0, 1000, 1000, 1300)):
        cell.shapes(metal3).insert(box)
    cell.shapes(layout.layer(*tech.METAL1)).insert(kdb.Box(500, 500, 2500, 700))
    for box in pins:
        cell.shapes(pin3).insert(kdb.Box(*box))
    for name, x, y in labels:
        for spec in (tech.METAL3_PIN, tech.METAL3_TEXT):
            cell.shapes(layout.layer(*spec)).insert(kdb.Text(name, kdb.Trans(x, y)))
    return layout


@pytest.fixture
def tiny(tmp_path):
    """Writes the cell, its pin table and its schematic, and runs the writer."""
    (tmp_path / "pins.toml").write_text(PINS)
    (tmp_path / "tiny.spice").write_text(SPICE)

    def build(layout=None, pins=None, spice=None):
        gds = tmp_path / "tiny.gds"
        (layout or draw_tiny()).write(str(gds))
        output = tmp_path / "tiny.lef"
        code = run(gds, output, cell="tiny", pins=pins or tmp_path / "pins.toml",
                   spice=spice or tmp_path / "tiny.spice")
        return code, output.read_text() if output.exists() else None
    return build


def test_tiny_cell_gives_the_hand_checked_lef(tiny):
    code, text = tiny()
    assert code == 0
    assert text.split("\n", 3)[3] == TINY_LEF


def test_two_labels_on_one_net_give_one_pin(tiny):
    layout = draw_tiny(labels=(("a", 500, 150), ("a", 2500, 150), ("b", 500, 1150)),
                       pins=((0, 0, 1000, 300), (2000, 0, 3000, 300), (0, 1000, 1000, 1300)))
    code, text = tiny(layout)
    assert code == 0
    assert parse(text)["pins"]["a"]["rects"] == [("Metal3", kdb.Box(0, 0, 1000, 300)),
                                                  ("Metal3", kdb.Box(2000, 0, 3000, 300))]


# ---- layout faults ------------------------------------------------------------------

@pytest.mark.parametrize("labels,pins,says", [
    ((("a", 500, 150),), ((0, 0, 1000, 300), (0, 1000, 1000, 1300)), "port b has no label"),
    ((("a", 500, 150), ("b", 500, 1150)), ((0, 0, 1000, 300),), "label b on Metal3 at (0.500, 1.150) has no Metal3 pin shape"),
    ((("a", 500, 150), ("b", 500, 1150), ("a", 500, 1100)), ((0, 0, 1000, 300), (0, 1000, 1000, 1300)), "labels a lie on 2 nets"),
    ((("b", 500, 1150), ("a", 500, 1100), ("a", 500, 150)), ((0, 0, 1000, 300), (0, 1000, 1000, 1300)), "labels a lie on 2 nets"),
    ((("a", 500, 150), ("b", 500, 1150)), ((0, 0, 1000, 300), (0, 1000, 1005, 1300)), "pin shape of b on Metal3 reaches past the metal"),
    ((("a", 500, 150), ("b", 1500, 1150)), ((0, 0, 1000, 300), (1000, 1000, 2000, 1300)), "has no Metal3 under it"),
])
def test_layout_faults_fail(tiny, capsys, labels, pins, says):
    code, text = tiny(draw_tiny(labels=labels, pins=pins))
    assert code == 1 and text is None
    assert says in capsys.readouterr().err


def test_a_failed_run_removes_the_old_abstract(tiny, tmp_path):
    assert tiny()[0] == 0
    assert tiny(draw_tiny(labels=(("a", 500, 150),))) == (1, None)


# ---- inputs that cannot be read -------------------------------------------------------

@pytest.mark.parametrize("kind,says", UNREADABLE)
def test_unreadable_gds_fails(tmp_path, ddcc, capsys, kind, says):
    gds = unreadable_gds(tmp_path, kind, ddcc[0])
    assert run(gds, tmp_path / "out.lef") == 2
    assert says in capsys.readouterr().err
    assert not (tmp_path / "out.lef").exists()


def test_cell_missing_from_gds_fails(tmp_path, ddcc, capsys):
    assert run(ddcc[0], tmp_path / "out.lef", cell="tiny") == 2
    assert "no cell tiny" in capsys.readouterr().err


@pytest.mark.parametrize("edit,says", [
    (lambda text: text.replace("[tiny.b]", "[tiny.c]"), "pins missing ['b']"),
    (lambda text: text.replace("[tiny.b]", "[tiny.b"), "not valid TOML"),
    (None, "no such file"),
])
def test_bad_pin_table_fails(tiny, tmp_path, capsys, edit, says):
    path = tmp_path / "bad.toml"
    if edit:
        path.write_text(edit(PINS))
    assert tiny(pins=path) == (2, None)
    assert says in capsys.readouterr().err


@pytest.mark.parametrize("text,says", [
    (".subckt other a b\n.ends\n", "0 subcircuits named tiny"),
    (SPICE + SPICE, "2 subcircuits named tiny"),
    (None, "no such file"),
])
def test_bad_schematic_fails(tiny, tmp_path, capsys, text, says):
    path = tmp_path / "bad.spice"
    if text:
        path.write_text(text)
    assert tiny(spice=path) == (2, None)
    assert says in capsys.readouterr().err


# ---- formatting ------------------------------------------------------------------------

@pytest.mark.parametrize("value,text", [(0, "0.000"), (5, "0.005"), (-5, "-0.005"), (-85525, "-85.525"),
                                        (176000, "176.000")])
def test_numbers_print_to_one_nanometre(value, text):
    assert lef.number(value, 0.001) == text


def test_a_coarser_database_unit_is_scaled():
    assert lef.number(-3, 0.005) == "-0.015"
