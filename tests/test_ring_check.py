# =============================================================================
# test_ring_check.py  guard ring closure and gate enclosure check
# =============================================================================
import shutil
import subprocess
import sys

import klayout.db as kdb
import pytest

from betony import tech
from betony.checks.ring import check_file, main
from betony.primitives import mos, nwell_ring, ptap_ring
from betony.primitives import rings
from betony.primitives.cases import build_case, read_case
from conftest import UNREADABLE, unreadable_gds

CLEARANCE = 500
STEP = 5
RINGS = {"ptap": ptap_ring, "nwell": nwell_ring}
PATCH = "tests/faults/ring_side_removed.patch"


# ---- drawing helpers ----------------------------------------------------------

def place(top, child, dx=0):
    top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(dx, 0)))


def ringed(layout, name, kind, ring=None, dx=0):
    """A transistor inside a guard ring, both placed in a new top cell."""
    top = layout.create_cell(name)
    device = mos(layout, f"{name}_dev", kind, 1.0, 0.5, 2)
    place(top, device.cell, dx)
    inner = device.cell.bbox().moved(dx, 0).enlarged(CLEARANCE, CLEARANCE)
    ring = ring or ("ptap" if kind == "nmos" else "nwell")
    drawn = RINGS[ring](layout, f"{name}_ring", inner, 0.5)
    place(top, drawn.cell)
    return top, drawn.cell, inner


def cut_slot(ring_cell, inner, width):
    """Cuts a slot of the given width in nm through the right side's Activ."""
    layout = ring_cell.layout()
    shapes = ring_cell.shapes(layout.layer(*tech.ACTIV))
    middle = inner.center().y
    slot = kdb.Box(inner.right - 10, middle, inner.right + 10000, middle + width)
    remaining = kdb.Region(shapes) - kdb.Region(slot)
    shapes.clear()
    shapes.insert(remaining)


def plain_gate(cell, box, psd=False):
    """A gate drawn as plain Activ and GatPoly boxes over the same area."""
    layout = cell.layout()
    cell.shapes(layout.layer(*tech.ACTIV)).insert(box)
    cell.shapes(layout.layer(*tech.GATPOLY)).insert(box)
    if psd:
        cell.shapes(layout.layer(*tech.PSD)).insert(box)


def write(layout, path):
    layout.write(str(path))
    return path


def lines(capsys):
    return capsys.readouterr().out.splitlines()


# ---- clean cases ----------------------------------------------------------------

@pytest.mark.parametrize("kind,ring", [("nmos", "ptap"), ("pmos", "nwell")])
def test_clean_case_passes(layout, tmp_path, capsys, kind, ring):
    ringed(layout, "clean", kind)
    path = write(layout, tmp_path / "clean.gds")
    assert main([str(path)]) == 0
    assert lines(capsys) == [f"clean  pass  {ring} ring closed, 2 of 2 gates inside"]


def test_both_ring_types_in_one_cell_pass(layout, tmp_path):
    top, _, _ = ringed(layout, "both", "nmos")
    pmos_top, _, _ = ringed(layout, "both_p", "pmos", dx=12000)
    place(top, pmos_top)
    path = write(layout, tmp_path / "both.gds")
    assert check_file(path) == [("both", True, "ptap ring and nwell ring closed, 4 of 4 gates inside")]


def built_cases(root, folder):
    """Every committed case built into folder, as (case paths, GDS files)."""
    paths = sorted((root / "tests/cases/primitives").glob("*.toml"))
    files = []
    for path in paths:
        layout, _ = build_case(read_case(path))
        files.append(str(write(layout, folder / f"{path.stem}.gds")))
    return paths, files


def test_built_cases_pass(root, tmp_path, capsys):
    paths, files = built_cases(root, tmp_path)
    assert main(files) == 0
    output = lines(capsys)
    assert [line.split()[:2] for line in output] == [[path.stem, "pass"] for path in paths]
    assert not any("open" in line for line in output)


# ---- open rings -----------------------------------------------------------------

@pytest.mark.parametrize("kind,ring", [("nmos", "ptap"), ("pmos", "nwell")])
def test_gap_of_one_grid_step_opens_ring(layout, tmp_path, capsys, kind, ring):
    _, ring_cell, inner = ringed(layout, "gap", kind)
    cut_slot(ring_cell, inner, STEP)
    path = write(layout, tmp_path / "gap.gds")
    assert main([str(path)]) == 1
    [line] = lines(capsys)
    assert line.startswith(f"gap  FAIL  {ring} ring open around {kind} gate at (")
    assert line.endswith(f"2 of 2 {kind} gates outside")


def test_ring_side_removed_fails_every_case(root, tmp_path, capsys, monkeypatch):
    original = rings.ring_sides
    monkeypatch.setattr(rings, "ring_sides", lambda inner, width: (
        original(inner, width)[0], original(inner, width)[1][:3]))
    paths, files = built_cases(root, tmp_path)
    assert main(files) == 1
    output = lines(capsys)
    assert len(output) == len(paths)
    assert all("  FAIL  " in line and " ring open" in line for line in output)


def test_corner_touch_does_not_close_ring(layout, tmp_path):
    top = layout.create_cell("corner")
    for box in [kdb.Box(0, 0, 5000, 500), kdb.Box(0, 500, 500, 5000),
                kdb.Box(500, 4500, 5000, 5000), kdb.Box(5000, 500, 5500, 4500)]:
        top.shapes(layout.layer(*tech.ACTIV)).insert(box)
        top.shapes(layout.layer(*tech.PSD)).insert(box)
    plain_gate(top, kdb.Box(2000, 2000, 2500, 3000))
    path = write(layout, tmp_path / "corner.gds")
    [(_, passed, text)] = check_file(path)
    assert not passed
    assert text.startswith("ptap ring open around nmos gate at (2.25, 2.5) um")


# ---- gate position --------------------------------------------------------------

@pytest.mark.parametrize("past,passed", [(-STEP, True), (STEP, False)])
def test_gate_at_inner_edge(layout, tmp_path, past, passed):
    top = layout.create_cell("edge")
    inner = kdb.Box(0, 0, 4000, 3000)
    place(top, ptap_ring(layout, "edge_ring", inner, 0.5).cell)
    plain_gate(top, kdb.Box(inner.right - 500 + past, 1000, inner.right + past, 2000))
    path = write(layout, tmp_path / "edge.gds")
    [(name, result, text)] = check_file(path)
    assert result is passed
    if passed:
        assert text == "ptap ring closed, 1 of 1 gates inside"
    else:
        assert text == ("nmos gate at (3.755, 1.5) um outside every closed ptap ring, "
                        "1 of 1 nmos gates outside")


def test_gate_beyond_ring_fails(layout, tmp_path):
    top, _, _ = ringed(layout, "beyond", "nmos")
    plain_gate(top, kdb.Box(-5000, 0, -4500, 1000))
    [(_, passed, text)] = check_file(write(layout, tmp_path / "beyond.gds"))
    assert not passed
    assert text == "nmos gate at (-4.75, 0.5) um outside every closed ptap ring, 1 of 3 nmos gates outside"


@pytest.mark.parametrize("kind,ring,wanted", [("nmos", "nwell", "ptap"), ("pmos", "ptap", "nwell")])
def test_wrong_ring_type_fails(layout, tmp_path, kind, ring, wanted):
    ringed(layout, "wrong", kind, ring=ring)
    [(_, passed, text)] = check_file(write(layout, tmp_path / "wrong.gds"))
    assert not passed
    assert text == f"no closed {wanted} ring, 2 of 2 {kind} gates outside"


def test_one_open_ring_type_blames_only_that_type(layout, tmp_path):
    top, _, _ = ringed(layout, "mixed", "nmos")
    pmos_top, ring_cell, inner = ringed(layout, "mixed_p", "pmos", dx=12000)
    cut_slot(ring_cell, inner, STEP)
    place(top, pmos_top)
    [(_, passed, text)] = check_file(write(layout, tmp_path / "mixed.gds"))
    assert not passed
    assert text.startswith("nwell ring open around pmos gate")
    assert "nmos" not in text


# ---- cells without gates --------------------------------------------------------

@pytest.mark.parametrize("gap,passed,text", [
    (0, True, "ptap ring closed, no gates"),
    (STEP, False, "ptap ring open, no gates"),
])
def test_cell_without_gates(layout, tmp_path, gap, passed, text):
    top = layout.create_cell("caps")
    inner = kdb.Box(0, 0, 4000, 3000)
    ring = ptap_ring(layout, "caps_ring", inner, 0.5)
    place(top, ring.cell)
    if gap:
        cut_slot(ring.cell, inner, gap)
    assert check_file(write(layout, tmp_path / "caps.gds")) == [("caps", passed, text)]


def test_cell_without_gates_or_ring_fails(layout, tmp_path):
    top = layout.create_cell("bare")
    top.shapes(layout.layer(*tech.METAL1)).insert(kdb.Box(0, 0, 1000, 1000))
    assert check_file(write(layout, tmp_path / "bare.gds")) == [
        ("bare", False, "no closed ring and no gates")]


# ---- several cells --------------------------------------------------------------

@pytest.mark.parametrize("order", [("good", "bad"), ("bad", "good")])
def test_two_top_cells_in_one_file(layout, tmp_path, capsys, order):
    for name in order:
        _, ring_cell, inner = ringed(layout, name, "nmos")
        if name == "bad":
            cut_slot(ring_cell, inner, STEP)
    path = write(layout, tmp_path / "two.gds")
    assert main([str(path)]) == 1
    verdicts = {line.split()[0]: line.split()[1] for line in lines(capsys)}
    assert verdicts == {"good": "pass", "bad": "FAIL"}


# ---- inputs that cannot be checked ----------------------------------------------

@pytest.mark.parametrize("kind,message", UNREADABLE)
def test_unreadable_input_fails(layout, tmp_path, capsys, kind, message):
    ringed(layout, "good", "nmos")
    good = write(layout, tmp_path / "good.gds")
    path = unreadable_gds(tmp_path, kind, good)
    assert main([str(good), str(path)]) == 2
    captured = capsys.readouterr()
    assert captured.out.splitlines() == ["good  pass  ptap ring closed, 2 of 2 gates inside"]
    assert f"error: {path}: {message}" in captured.err


def test_no_file_given_fails(capsys):
    assert main([]) == 2
    assert "no GDS file given" in capsys.readouterr().err


def test_command_line(root, layout, tmp_path):
    ringed(layout, "good", "nmos")
    good = write(layout, tmp_path / "good.gds")
    command = [sys.executable, "-m", "betony.checks.ring"]
    clean = subprocess.run(command + [str(good)], cwd=root, capture_output=True, text=True)
    assert clean.returncode == 0
    assert clean.stdout.startswith("good  pass  ")
    missing = subprocess.run(command + [str(tmp_path / "absent.gds")], cwd=root,
                             capture_output=True, text=True)
    assert missing.returncode == 2
    assert "Traceback" not in missing.stderr
    assert "no such file" in missing.stderr


# ---- planted fault --------------------------------------------------------------

def test_fault_patch_applies(root):
    text = (root / PATCH).read_text()
    assert text.startswith("Deliberate test bug")
    assert shutil.which("patch"), "patch is needed to try the planted fault"
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", PATCH], cwd=root,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
