# =============================================================================
# test_pair_bench.py  pair bench arithmetic on perturbed schematics
# =============================================================================
import os
import re
import subprocess

import pytest

from betony import tech
from betony.primitives.cases import build_case, read_case

FIGURE = re.compile(r"^mismatch_pct\s*=\s*(\S+)", re.M)


def schematics(root, scale_b=1.0, scale_a=1.0, drop=None):
    """Schematics of both pair cases, with the widths of A or B scaled."""
    text = []
    for name in ("pair_n1", "pair_p1"):
        if name == drop:
            continue
        _, schematic = build_case(read_case(root / f"tests/cases/primitives/{name}.toml"))
        lines = []
        for line in schematic.splitlines():
            scale = scale_a if line.startswith("XA") else scale_b if line.startswith("XB") else None
            if scale is not None:
                w = float(re.search(r"w=(\S+)u", line).group(1))
                line = re.sub(r"w=\S+u", f"w={w * scale:.6g}u", line)
            lines.append(line)
        text.append("\n".join(lines))
    return "\n".join(text) + "\n"


def run_bench(root, folder, cells):
    kit = tech.ngspice_dir()
    if not kit.is_dir():
        pytest.fail(f"the kit's ngspice models are missing under PDK_ROOT ({kit})")
    body = (root / "benches/primitives/pair.sp").read_text().split("\n", 1)[1]
    deck = (f"* pair bench test\n.lib {kit}/models/cornerMOSlv.lib mos_tt\n.temp 27\n"
            f".param vdd=1.2\n.include cells.spice\n{body}")
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text(tech.spiceinit(kit))
    env = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    return result.returncode, [float(value) for value in FIGURE.findall(output)], output


def test_balanced_pairs_read_zero(root, tmp_path):
    code, values, output = run_bench(root, tmp_path, schematics(root))
    assert code == 0, output
    assert len(values) == 2
    assert all(value < 1e-6 for value in values)


@pytest.mark.parametrize("scale_a,scale_b", [(1.0, 1.01), (1.01, 1.0)])
def test_one_percent_wider_half_reads_one_percent(root, tmp_path, scale_a, scale_b):
    code, values, output = run_bench(root, tmp_path, schematics(root, scale_b, scale_a))
    assert code == 0, output
    assert len(values) == 2
    # narrow-width effects move the figure by about a tenth
    for value in values:
        assert 0.75 < value < 1.35


def test_just_past_limit_reads_past_limit(root, tmp_path):
    code, values, output = run_bench(root, tmp_path, schematics(root, scale_b=1.0025))
    assert code == 0, output
    assert all(0.2 < value < 0.4 for value in values)


def test_missing_cell_fails(root, tmp_path):
    code, values, output = run_bench(root, tmp_path, schematics(root, drop="pair_p1"))
    assert code != 0 or len(values) < 2
