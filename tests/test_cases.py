# =============================================================================
# test_cases.py  primitive case files and their build
# =============================================================================
import pytest

from betony.primitives import ParameterError
from betony.primitives.cases import build_case, main, read_case

GOOD = """
name      = "{name}"
primitive = "pair"
kind      = "nmos"
w         = 2.0
l         = 1.0
fingers   = [2, 2]
ring      = 0.5
kit       = "ihp-sg13g2"
"""


def write(tmp_path, name, text):
    path = tmp_path / f"{name}.toml"
    path.write_text(text)
    return path


def test_committed_cases_build(root):
    paths = sorted((root / "tests/cases/primitives").glob("*.toml"))
    assert len(paths) >= 4
    for path in paths:
        layout, schematic = build_case(read_case(path))
        name = path.stem
        assert layout.cell(name) is not None
        assert f".subckt {name} " in schematic
        labels = {shape.text.string for shape in layout.cell(name).each_shape(layout.layer(8, 2))
                  if shape.is_text()}
        labels |= {shape.text.string for shape in layout.cell(name).each_shape(layout.layer(10, 2))
                   if shape.is_text()}
        ports = schematic.split(f".subckt {name} ")[1].splitlines()[0].split()
        assert labels == set(ports)


def test_build_writes_files(tmp_path):
    path = write(tmp_path, "pair_t", GOOD.format(name="pair_t"))
    assert main([str(path), "--gds", str(tmp_path / "gds"), "--spice", str(tmp_path / "cells")]) == 0
    assert (tmp_path / "gds/pair_t.gds").stat().st_size > 0
    assert (tmp_path / "cells/pair_t.spice").read_text().startswith("* pair_t  generated")


@pytest.mark.parametrize("text,match", [
    ("name = \"c\"\nprimitive = [", "not valid TOML"),
    (GOOD.format(name="c").replace('ring      = 0.5\n', ''), "missing keys"),
    (GOOD.format(name="c") + "colour = 1\n", "unknown keys"),
    (GOOD.format(name="c").replace('"pair"', '"diode"'), "unknown primitive"),
    (GOOD.format(name="other"), "differs from the file name"),
    (GOOD.format(name="c").replace('"pair"', '"mos"') + "dummies = 1\n", "unknown keys"),
])
def test_garbled_case_fails(tmp_path, text, match):
    path = write(tmp_path, "c", text)
    with pytest.raises(ParameterError, match=match):
        read_case(path)
    assert main([str(path), "--gds", str(tmp_path), "--spice", str(tmp_path)]) == 1


def test_missing_case_file_fails(tmp_path):
    assert main([str(tmp_path / "absent.toml"), "--gds", str(tmp_path), "--spice", str(tmp_path)]) == 1


def test_case_with_wrong_kit_fails(tmp_path):
    path = write(tmp_path, "c", GOOD.format(name="c").replace("ihp-sg13g2", "nokit"))
    assert main([str(path), "--gds", str(tmp_path), "--spice", str(tmp_path)]) == 1
