# =============================================================================
# layout.py  GDS and kit layer table reading for the own checks
# =============================================================================
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from betony import tech


class CheckError(Exception):
    pass


@dataclass
class Finding:
    rule: str
    layer: str
    passed: bool
    text: str
    figure: float = None    # um
    at: tuple = None        # (x, y) in um


# ---- GDS ------------------------------------------------------------------------

def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise CheckError(f"{path}: empty file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: not a readable GDS ({error})") from error
    if not layout.top_cells():
        raise CheckError(f"{path}: no top cell")
    return layout


def measured_files(paths, measure):
    """Yields measure(path) for each file, or None after printing why it could not be measured."""
    for path in paths:
        try:
            yield measure(path)
        except CheckError as error:
            print(f"error: {error}", file=sys.stderr)
            yield None
        except Exception as error:
            # a crash in the check fails the file, never passes it
            print(f"error: {path}: check could not run ({type(error).__name__}: {error})", file=sys.stderr)
            yield None


def flat(layout, cell, spec):
    index = layout.find_layer(kdb.LayerInfo(*spec))
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def pieces(region):
    """Merged polygons, where a touch at one corner does not join two pieces."""
    result = region.dup()
    result.min_coherence = True
    return result.merged()


def dbu_count(value, dbu):
    """Micrometres to whole database units of a layout."""
    return int(round(value / dbu))


def um(layout, point):
    return place(micrometres(layout, point))


def micrometres(layout, point):
    return (point.x * layout.dbu, point.y * layout.dbu)


def place(at):
    """An (x, y) pair in um as printed, to 1 nm."""
    def text(value):
        return f"{round(value, 3) + 0.0:.3f}".rstrip("0").rstrip(".")
    return f"({text(at[0])}, {text(at[1])})"


# ---- kit layer table ----------------------------------------------------------------

def read_layer_table(path):
    """Layer names of a KLayout layer properties file, as name -> (layer, datatype)."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such layer table")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise CheckError(f"{path}: not a readable layer table ({error})") from error
    table = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or not source:
            continue
        numbers = source.split("@")[0].strip().split("/")
        try:
            table[name.strip()] = (int(numbers[0]), int(numbers[1]))
        except (IndexError, ValueError) as error:
            raise CheckError(f"{path}: layer {name.strip()} has no GDS number in '{source}'") from error
    if not table:
        raise CheckError(f"{path}: no layers in the layer table")
    return table


def drawing_layers(names, path=None):
    """GDS numbers of the drawing purpose of each named layer, from the kit's table."""
    path = path or tech.layer_table()
    table = read_layer_table(path)
    missing = [name for name in names if f"{name}.drawing" not in table]
    if missing:
        raise CheckError(f"{path}: no drawing layer for {', '.join(missing)}")
    return {name: table[f"{name}.drawing"] for name in names}
