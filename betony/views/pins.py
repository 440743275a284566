# =============================================================================
# pins.py  port order and pin table of a cell
# =============================================================================
import re
import tomllib
from pathlib import Path

DIRECTIONS = ("input", "output", "inout")
USES = ("signal", "analog", "power", "ground")
KEYS = ("direction", "use", "nominal", "range", "about")


class PinError(ValueError):
    pass


def spice_text(path, error_class=PinError):
    """A SPICE file with its continuation lines joined."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError as error:
        raise error_class(f"{path}: no such file") from error
    return re.sub(r"\n[ \t]*\+", " ", text)


def subckt_ports(path, cell):
    """Ports of the subcircuit cell in a SPICE file, in order."""
    text = spice_text(path)
    found = re.findall(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.M | re.I)
    if len(found) != 1:
        raise PinError(f"{path}: {len(found)} subcircuits named {cell}, expected one")
    ports = [word for word in found[0].split() if "=" not in word]
    if not ports:
        raise PinError(f"{path}: subcircuit {cell} has no ports")
    return ports


def load_toml(path, error_class=PinError):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError as error:
        raise error_class(f"{path}: no such file") from error
    except tomllib.TOMLDecodeError as error:
        raise error_class(f"{path}: not valid TOML ({error})") from error


def read_pins(path, cell, ports):
    """The pin table of cell, one dict per port in the order of ports."""
    table = load_toml(path)
    pins = table.get(cell)
    if not isinstance(pins, dict):
        raise PinError(f"{path}: no pins of cell {cell}")
    missing = [port for port in ports if port not in pins]
    unknown = sorted(set(pins) - set(ports))
    if missing or unknown:
        raise PinError(f"{path}: cell {cell} pins missing {missing}, not ports {unknown}")

    result = []
    for port in ports:
        pin = pins[port]
        if not isinstance(pin, dict) or set(pin) != set(KEYS):
            have = sorted(pin) if isinstance(pin, dict) else pin
            raise PinError(f"{path}: pin {cell}.{port} needs exactly the keys {list(KEYS)}, has {have}")
        if pin["direction"] not in DIRECTIONS:
            raise PinError(f"{path}: pin {cell}.{port} direction '{pin['direction']}' is not one of {DIRECTIONS}")
        if pin["use"] not in USES:
            raise PinError(f"{path}: pin {cell}.{port} use '{pin['use']}' is not one of {USES}")
        for key in ("nominal", "range", "about"):
            if not isinstance(pin[key], str) or not pin[key].strip():
                raise PinError(f"{path}: pin {cell}.{port} {key} must be a text")
        result.append(dict(pin, name=port))
    return result
