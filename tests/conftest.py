# =============================================================================
# conftest.py  shared fixtures for the own tests
# =============================================================================
import math
import random
import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import klayout.db as kdb  # noqa: E402

from betony import spice, tech  # noqa: E402
from betony.checks.layout import read_layout  # noqa: E402


@pytest.fixture
def layout():
    result = kdb.Layout()
    result.dbu = tech.DBU
    return result


@pytest.fixture
def root():
    return ROOT


def sizing_edit(name, folder):
    """Writes design/NAME with its first old replaced by new, and returns its path."""
    def edit(old, new):
        text = (ROOT / "design" / name).read_text()
        assert old in text, old
        path = folder / name
        path.write_text(text.replace(old, new, 1))
        return path
    return edit


@pytest.fixture
def edited(tmp_path):
    return sizing_edit("ddcc.toml", tmp_path)


@pytest.fixture
def column_edited(tmp_path):
    return sizing_edit("column.toml", tmp_path)


@pytest.fixture
def input_sized(tmp_path):
    """Writes design/column.toml with the read port's input device of the given series gates and size."""
    def edit(series, w, l):
        text = (ROOT / "design/column.toml").read_text()
        start = text.index("[group.read_input]")
        end = text.index("devices", start)
        block = f'[group.read_input]\nkind    = "nmos"\nw       = {w}\nl       = {l}\nseries  = {series}\n'
        path = tmp_path / "column.toml"
        path.write_text(text[:start] + block + text[end:])
        return path
    return edit


# ---- layouts that cannot be read --------------------------------------------------

UNREADABLE = [
    ("missing", "no such file"),
    ("empty", "empty file"),
    ("garbled", "not a readable GDS"),
    ("truncated", "not a readable GDS"),
    ("no_top", "no top cell"),
]


def unreadable_gds(folder, kind, good):
    """A GDS file of the given kind that no check can read, next to a good one."""
    path = folder / f"{kind}.gds"
    if kind == "empty":
        path.write_bytes(b"")
    elif kind == "garbled":
        path.write_bytes(random.Random(7).randbytes(4096))
    elif kind == "truncated":
        data = good.read_bytes()
        path.write_bytes(data[: len(data) // 2])
    elif kind == "no_top":
        empty = kdb.Layout()
        empty.dbu = tech.DBU
        empty.write(str(path))
    return path


# ---- ngspice on a bench with the kit's models ----------------------------------

def run_kit_deck(root, folder, bench, cells, corner="tt"):
    """Runs a bench under benches/ on the given cells at a kit corner.

    Returns the exit code, the printed figures (name -> list of values) and
    the whole output.
    """
    try:
        deck = spice.bench_deck(root / bench, "cells.spice", mos=f"mos_{corner}", options="")
    except spice.SpiceError as error:
        pytest.fail(str(error))
    (folder / "cells.spice").write_text(cells)
    result = spice.ngspice(deck, folder, timeout=120)
    return result.returncode, spice.figures(result.stdout), result.stdout + result.stderr


@pytest.fixture
def kit_deck(root):
    return lambda folder, bench, cells: run_kit_deck(root, folder, bench, cells)


@pytest.fixture
def case_schematics(root):
    """Committed case schematics, with some device widths scaled or lines dropped.

    scale maps (case, line prefix) to a width factor, drop names one
    (case, device) line to leave out.
    """
    def build(names, scale=None, drop=None):
        text = []
        for name in names:
            lines = []
            for line in (root / f"tests/cases/primitives/{name}.spice").read_text().splitlines():
                if drop and (name, line.split(" ")[0]) == drop:
                    continue
                for (case, prefix), factor in (scale or {}).items():
                    if case == name and line.startswith(prefix):
                        line = spice.scale_width(line, factor)
                lines.append(line)
            text.append("\n".join(lines))
        return "\n".join(text) + "\n"
    return build


# ---- ideal stand-in for the DDCC ------------------------------------------------

def stand_in(isup=10e-6, error="0", rnoise=1.0, rx=1e3, alpha=1.0, ioff=0.0, rz=1e12, q=None, cx=None):
    """An ideal conveyor with known figures, built from controlled sources."""
    lines = [".subckt ddcc y1 y2 y3 x z ibias vdd vss",
             f"isup vdd vss {isup}",
             "vib ibias vss 0.8",
             f"bx xa vss v = v(y1) - v(y2) + v(y3) + {error}"]
    if q is None:
        lines.append("ex xi vss xa vss 1")
    else:
        # second-order low-pass at 2 MHz with quality factor q
        inductance = 1 / ((2 * math.pi * 2e6) ** 2 * 1e-12)
        lines += [f"rf xa xb {math.sqrt(inductance / 1e-12) / q}", f"lf xb xc {inductance}",
                  "cf xc vss 1p", "ex xi vss xc vss 1"]
    lines += [f"rn xi xn {rnoise}", "vsense xr xn 0", f"rx x xr {rx}",
              f"fz z vss vsense {alpha}", f"ioff z vss {ioff}", f"rzz z vss {rz}"]
    if cx is not None:
        # a capacitance on X, whose current the X source supplies and Z copies
        lines.append(f"cxx x vss {cx}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# ---- gates of a drawn layout ----------------------------------------------------------

def region(layout, spec, leave_out=()):
    """Merged shapes of a layer in the top cell and below, without the cells named in leave_out."""
    index = layout.find_layer(kdb.LayerInfo(*spec))
    if index is None:
        return kdb.Region()
    shapes = layout.top_cell().begin_shapes_rec(index)
    for name in leave_out:
        shapes.unselect_cells(name)
    return kdb.Region(shapes).merged()


def gates(path, leave_out=()):
    """(kind, w, l) in nm of every gate, from Activ under GatPoly.

    The channel runs across the edges of a gate where diffusion continues.
    """
    layout = read_layout(path)
    active, poly, implant = (region(layout, spec, leave_out) for spec in (tech.ACTIV, tech.GATPOLY, tech.PSD))
    diffusion = active - poly
    found = []
    for polygon in (active & poly).each():
        box = polygon.bbox()
        assert polygon.is_box(), f"gate at {box} is not a box"
        left = kdb.Region(kdb.Box(box.left - 1, box.bottom + 1, box.left, box.top - 1))
        along_x = not diffusion.interacting(left).is_empty()
        length, width = (box.width(), box.height()) if along_x else (box.height(), box.width())
        kind = "pmos" if (kdb.Region(box) - implant).is_empty() else "nmos"
        found.append((kind, width, length))
    return Counter(found)
