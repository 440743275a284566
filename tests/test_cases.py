# =============================================================================
# test_cases.py  primitive case files and their build
# =============================================================================
import pytest

from betony import tech
from betony.primitives import ParameterError
from betony.primitives import grid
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
    assert len(paths) == len(grid.CASES)
    for path in paths:
        layout, schematic = build_case(read_case(path))
        name = path.stem
        assert layout.cell(name) is not None
        assert schematic == path.with_suffix(".spice").read_text()
        labels = set()
        for pin in tech.PIN_LAYERS.values():
            labels |= {shape.text.string for shape in layout.cell(name).each_shape(layout.layer(*pin))
                       if shape.is_text()}
        ports = schematic.split(f".subckt {name} ")[1].splitlines()[0].split()
        assert labels == set(ports), name


def test_grid_covers_the_library():
    cases = [case for case, _ in grid.cases()]
    kinds = {(case["primitive"], case.get("kind")) for case in cases}
    assert {("mos", "nmos"), ("mos", "pmos"), ("pair", "nmos"), ("pair", "pmos"),
            ("mirror", "nmos"), ("mirror", "pmos"), ("cmim", None)} <= kinds
    assert len({case["fingers"] for case in cases if case["primitive"] == "mos"}) >= 2
    ratios = {tuple(case["devices"].values()) for case in cases if case["primitive"] == "mirror"}
    assert any(len(ratio) > 2 for ratio in ratios) and len(ratios) >= 2
    assert any(not case["diode"] for case in cases if case["primitive"] == "mirror")
    assert len([case for case in cases if case["primitive"] == "cmim"]) >= 2


def test_committed_grid_is_current(root):
    assert grid.main(["--root", str(root), "--check"]) == 0


def test_stale_grid_file_is_found(root, tmp_path, capsys):
    assert grid.main(["--root", str(tmp_path)]) == 0
    assert grid.main(["--root", str(tmp_path), "--check"]) == 0
    bench = tmp_path / "benches/primitives/mirror.sp"
    bench.write_text(bench.read_text().replace("iunit = 0.5u", "iunit = 0.6u"))
    (tmp_path / "tests/cases/primitives/cmim_2.spice").unlink()
    assert grid.main(["--root", str(tmp_path), "--check"]) == 1
    err = capsys.readouterr().err
    assert "stale: benches/primitives/mirror.sp" in err and "cmim_2.spice" in err


def test_build_writes_files(tmp_path):
    path = write(tmp_path, "pair_t", GOOD.format(name="pair_t"))
    assert main([str(path), "--gds", str(tmp_path / "gds")]) == 0
    assert (tmp_path / "gds/pair_t.gds").stat().st_size > 0


@pytest.mark.parametrize("text,match", [
    ("name = \"c\"\nprimitive = [", "not valid TOML"),
    (GOOD.format(name="c").replace('ring      = 0.5\n', ''), "missing keys"),
    (GOOD.format(name="c") + "colour = 1\n", "unknown keys"),
    (GOOD.format(name="c").replace('"pair"', '"diode"'), "unknown primitive"),
    (GOOD.format(name="other"), "differs from the file name"),
    (GOOD.format(name="c").replace('"pair"', '"mos"') + "dummies = 1\n", "unknown keys"),
    (GOOD.format(name="c").replace('"pair"', '"mirror"'), "missing keys \\['devices', 'diode'\\]"),
    (GOOD.format(name="c").replace('"pair"', '"mirror"').replace("fingers   = [2, 2]",
                                                                'devices = [2, 2]\ndiode = ""'),
     "devices must be a table"),
    (GOOD.format(name="c").replace('"pair"', '"cmim"'), "missing keys \\['columns', 'rows'\\]"),
])
def test_garbled_case_fails(tmp_path, text, match):
    path = write(tmp_path, "c", text)
    with pytest.raises(ParameterError, match=match):
        read_case(path)
    assert main([str(path), "--gds", str(tmp_path)]) == 1


def test_missing_case_file_fails(tmp_path):
    assert main([str(tmp_path / "absent.toml"), "--gds", str(tmp_path)]) == 1


def test_case_with_wrong_kit_fails(tmp_path):
    path = write(tmp_path, "c", GOOD.format(name="c").replace("ihp-sg13g2", "nokit"))
    assert main([str(path), "--gds", str(tmp_path)]) == 1
