# =============================================================================
# spice.py  ngspice runs with the kit's models
# =============================================================================
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from betony import tech

VALUE = re.compile(r"^(\S+)\s*=\s*([-+0-9.eE]+)\s*$")
WIDTH = re.compile(r" w=([0-9.eE+-]+)u")
SUBCKT = re.compile(r"^\.subckt\s+(\S+)(.*?)^\.ends\b[^\n]*\n?", re.IGNORECASE | re.MULTILINE | re.DOTALL)

# lines after which a run's figures cannot be trusted
FAILED = re.compile(r"Error|is not a valid .* line|no such command|Undefined parameter|Timestep too small|"
                    r"simulation\(s\) aborted|Unable to open")


class SpiceError(Exception):
    pass


def kit_folder():
    """The kit's ngspice folder, which must hold the MOS corner library."""
    kit = tech.ngspice_dir()
    if not (kit / "models" / "cornerMOSlv.lib").exists():
        raise SpiceError(f"the kit's ngspice models are missing under {kit}")
    return kit


def library_lines(mos, cap="cap_typ"):
    kit = kit_folder()
    return f".lib {kit}/models/cornerMOSlv.lib {mos}\n.lib {kit}/models/cornerCAP.lib {cap}\n"


def read_corners(path):
    """Model and capacitor libraries and temperature of each corner of a limits file."""
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"{path}: corners not readable ({error})") from error
    corners = {}
    for corner in limits.get("corner", []):
        try:
            corners[corner["name"]] = (f"mos_{corner['process']}", f"cap_{corner.get('cap', 'typ')}",
                                       corner["temp"])
        except KeyError as error:
            raise SpiceError(f"{path}: corner without {error}") from error
    if not corners:
        raise SpiceError(f"{path}: no corner")
    return corners


def subckts(text):
    """Each subcircuit of a netlist by name: its ports and its whole text."""
    found = {}
    for match in SUBCKT.finditer(text):
        ports = match.group(2).splitlines()[0].split() if match.group(2).strip() else []
        found[match.group(1).lower()] = ([port for port in ports if "=" not in port], match.group(0))
    return found


def bench_body(path):
    """A deck under benches/ without its title line."""
    text = Path(path).read_text()
    if "\n" not in text or not text.startswith("*"):
        raise SpiceError(f"{path}: no title line")
    return text.split("\n", 1)[1]


def bench_circuit(path):
    """The lines of a bench deck after its title and ahead of its .control block."""
    body = bench_body(path)
    head, found, _ = body.partition("\n.control\n")
    if not found:
        raise SpiceError(f"{path}: no .control block")
    return head + "\n"


def bench_deck(bench, cells, mos="mos_tt", cap="cap_typ", temp=27, vdd=1.2, options="reltol=1e-5", control=None):
    """A bench under benches/ on the given cells at a kit corner, as sign-off runs it.

    With control, the bench's circuit runs those .control lines instead of its own.
    """
    option = f".option {options}\n" if options else ""
    body = bench_body(bench) if control is None else f"{bench_circuit(bench)}.control\n{control}.endc\n.end\n"
    return (f"* {Path(bench).name} on {Path(cells).name}\n{option}{library_lines(mos, cap)}.temp {temp}\n"
            f".param vdd={vdd}\n.include {cells}\n{body}")


def ngspice(deck, folder, name="run.sp", timeout=300, kit=True, env=None, osdi=(), spiceinit=True):
    """Runs one deck in batch mode in its own folder on one thread, with extra OSDI models.

    Without spiceinit the folder gets no .spiceinit, and the one that the
    environment names (a sign-off run's) loads the models.
    """
    folder = Path(folder)
    (folder / name).write_text(deck)
    # ngspice starts two OpenMP threads unless told otherwise, and two runs
    # sharing two cores then spin against each other about 20 times slower.
    if spiceinit:
        models = "".join(f"osdi {Path(path).resolve()}\n" for path in osdi)
        (folder / ".spiceinit").write_text("set num_threads=1\n" + (tech.spiceinit(kit_folder()) if kit else "")
                                           + models)
    environment = dict(os.environ if env is None else env, OMP_NUM_THREADS="1")
    try:
        return subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                              timeout=timeout, env=environment)
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"ngspice ran past {timeout} s on {folder / name}") from error


def failed(result):
    """Whether an ngspice run stopped or printed an error."""
    return result.returncode != 0 or bool(FAILED.search(result.stdout + result.stderr))


def run(deck, folder, name="run.sp", timeout=300):
    """The printed output of a deck that must run without an error."""
    result = ngspice(deck, folder, name, timeout)
    if failed(result):
        raise SpiceError(f"ngspice failed on {Path(folder) / name}")
    return result.stdout


def values(output):
    """Every printed 'name = value' line, the last one of a name kept, names in lower case."""
    found = {}
    for line in output.splitlines():
        match = VALUE.match(line.strip())
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def logged(found, name):
    """One figure of values(), which must be printed and finite."""
    if name not in found:
        raise SpiceError(f"no '{name} = number' line in the log")
    if not math.isfinite(found[name]):
        raise SpiceError(f"{name} is {found[name]!r}, not a finite number")
    return found[name]


def run_log(folder):
    """The text of a bench run's ngspice log in folder."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise SpiceError(f"{log}: missing")
    return log.read_text()


def figures(output):
    """Every printed 'name = value' line, each name with its values in order."""
    found = {}
    for line in output.splitlines():
        match = VALUE.match(line.strip())
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def scale_width(line, factor):
    """An instance line with its w= in um multiplied by factor."""
    match = WIDTH.search(line)
    if not match:
        raise SpiceError(f"no width in um on the line '{line}'")
    return WIDTH.sub(f" w={float(match.group(1)) * factor:.6g}u", line, count=1)


# ---- wrdata output ---------------------------------------------------------------

@dataclass
class Table:
    scale: list
    columns: list


def read_wrdata(path, count, complex_values=False, points=0, least=10):
    """One wrdata file: a scale column before each vector (two for complex).

    points is the exact row count the deck writes, or 0 for at least least rows.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: missing")
    width = 3 if complex_values else 2
    scale, columns = [], [[] for _ in range(count)]
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            fields = [float(field) for field in line.split()]
        except ValueError:
            raise SpiceError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
        if len(fields) != count * width or not all(math.isfinite(field) for field in fields):
            raise SpiceError(f"{path}:{number}: expected {count * width} finite numbers, read {line.strip()!r}")
        scale.append(fields[0])
        for index in range(count):
            value = fields[index * width + 1:index * width + width]
            columns[index].append(complex(*value) if complex_values else value[0])
    if not scale:
        raise SpiceError(f"{path}: empty")
    if points and len(scale) != points:
        raise SpiceError(f"{path}: {len(scale)} points, the bench writes {points}")
    if not points and len(scale) < least:
        raise SpiceError(f"{path}: only {len(scale)} points")
    return Table(scale, columns)


def post_parser(description):
    """The argument parser of a post script, whose run folder defaults to $SIGNOFF_DIR."""
    import argparse
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="the bench's run folder (default $SIGNOFF_DIR)")
    return parser


def print_figures(name, folder, produce, errors):
    """Prints the figures that produce(folder) returns as name = value lines; 2 on any error."""
    if not folder:
        print(f"{name}: no run folder and no SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        for figure, value in produce(folder):
            print(f"{figure} = {value:.6g}")
    except errors as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 2
    return 0

