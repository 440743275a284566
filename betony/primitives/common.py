# =============================================================================
# common.py  shared drawing helpers and parameter checks
# =============================================================================
from dataclasses import dataclass, field

import klayout.db as kdb

from betony import tech


class ParameterError(ValueError):
    pass


@dataclass
class Primitive:
    cell: kdb.Cell
    subckt: str
    ports: dict = field(default_factory=dict)   # name -> (layer, Box in nm)
    ties: list = field(default_factory=list)    # Metal1 boxes on the bulk rail
    pins: list = field(default_factory=list)    # every (name, layer, Box) of a port

    def __post_init__(self):
        if not self.pins:
            self.pins = [(name, layer, box) for name, (layer, box) in self.ports.items()]


def nm(value):
    """Micrometres to an integer count of database units (1 nm)."""
    return int(round(value / tech.DBU))


R = {name: nm(value) for name, value in tech.RULES.items() if name not in tech.AREA_RULES}
GRID_NM = nm(tech.GRID)


def grid_down(value):
    return value - value % GRID_NM


def grid_up(value):
    return value + (-value) % GRID_NM


def check_kit(kit):
    if kit != tech.KIT:
        raise ParameterError(f"unknown kit '{kit}', the generators draw for {tech.KIT} only")


def check_type(kind):
    if kind not in tech.DEVICES:
        raise ParameterError(f"unknown device type '{kind}', expected one of {sorted(tech.DEVICES)}")


def check_length(name, value, least):
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise ParameterError(f"{name} must be a number in um, got {value!r}")
    if value <= 0:
        raise ParameterError(f"{name} must be positive, got {value} um")
    if not tech.on_grid(value):
        raise ParameterError(f"{name} = {value} um is off the {tech.GRID} um grid")
    if value < least - 1e-9:
        raise ParameterError(f"{name} = {value} um is below the least drawable {least} um")


def check_count(name, value, even=False):
    if not isinstance(value, int) or isinstance(value, bool) or value < 1:
        raise ParameterError(f"{name} must be a whole number of fingers, at least 1, got {value!r}")
    if even and value % 2:
        raise ParameterError(f"{name} must be even, got {value}")


def format_um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


class Canvas:
    """Draws boxes given in nm on kit layers of one cell."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, spec, left, bottom, right, top):
        for value in (left, bottom, right, top):
            if value % GRID_NM:
                raise AssertionError(f"off-grid coordinate {value} nm on layer {spec}")
        shape = kdb.Box(left, bottom, right, top)
        self.cell.shapes(self.layer(spec)).insert(shape)
        return shape

    def square(self, spec, cx, cy, size):
        half = size // 2
        return self.box(spec, cx - half, cy - half, cx - half + size, cy - half + size)

    def label(self, spec, text, box):
        """Pin shape and text on the pin purpose of a metal, the text again on its text purpose."""
        pin = tech.PIN_LAYERS[spec]
        self.cell.shapes(self.layer(pin)).insert(box)
        center = box.center()
        for purpose in (pin, tech.TEXT_LAYERS[spec]):
            self.cell.shapes(self.layer(purpose)).insert(kdb.Text(text, kdb.Trans(center.x, center.y)))


def contact_centres(low, high, size, space, margin):
    """Centres of a row of equal cuts inside [low, high], spread evenly."""
    room = high - low - 2 * margin
    if room < size:
        return []
    count = (room - size) // (size + space) + 1
    used = count * size + (count - 1) * space
    start = low + margin + (room - used) // 2
    start = grid_down(start)
    return [start + size // 2 + i * (size + space) for i in range(count)]
