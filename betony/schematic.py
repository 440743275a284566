# =============================================================================
# schematic.py  renders SPICE schematics from sizing files
# =============================================================================
import re
import tomllib
from pathlib import Path

import jinja2

from betony import tech
from betony.primitives.common import ParameterError, check_count, check_kit, check_length, format_um

ROOT = Path(__file__).resolve().parents[1]
SHARED = Path(__file__).with_name("templates")
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos", "cmim": "cap_cmim"}
GROUP_KEYS = {"kind", "w", "l", "devices"}
OPTIONAL_KEYS = {"series"}


def read_sizing(path, tables=()):
    """A sizing file with its kit checked; tables names what it may hold beside kit and group."""
    try:
        with open(path, "rb") as handle:
            sizing = tomllib.load(handle)
    except FileNotFoundError as error:
        raise ParameterError(f"{path}: sizing file not found") from error
    except tomllib.TOMLDecodeError as error:
        raise ParameterError(f"{path}: not valid TOML ({error})") from error
    unknown = set(sizing) - {"kit", "group", *tables}
    if unknown:
        raise ParameterError(f"{path}: unknown keys {sorted(unknown)}")
    check_kit(sizing.get("kit"))
    return sizing


def template_devices(template):
    """Device names that a template connects in its nets table."""
    return set(re.findall(r'"(\w+)":\s*"', Path(template).read_text()))


def check_group(name, group):
    missing = GROUP_KEYS - set(group)
    unknown = set(group) - GROUP_KEYS - OPTIONAL_KEYS
    if missing or unknown:
        raise ParameterError(f"group {name}: missing keys {sorted(missing)}, unknown keys {sorted(unknown)}")
    if group["kind"] not in MODELS:
        raise ParameterError(f"group {name}: unknown device type '{group['kind']}', expected one of {sorted(MODELS)}")
    if group["kind"] == "cmim":
        least = tech.rule("MIM.a")
        check_length(f"group {name} w", group["w"], least)
        check_length(f"group {name} l", group["l"], least)
        area = group["w"] * group["l"]
        if not tech.rule("MIM.f") <= area <= tech.rule("MIM.g"):
            raise ParameterError(f"group {name}: unit area {area:g} um2 lies outside MIM.f and MIM.g")
    else:
        check_length(f"group {name} w", group["w"], tech.rule("Act.a"))
        check_length(f"group {name} l", group["l"], tech.rule(tech.LEAST_LENGTH[group["kind"]]))
    if "series" in group:
        if group["kind"] == "cmim":
            raise ParameterError(f"group {name}: a capacitor group takes no series count")
        series = group["series"]
        if not isinstance(series, int) or isinstance(series, bool) or series < 1:
            raise ParameterError(f"group {name}: series must be a whole number of devices, at least 1, got {series!r}")
    if not isinstance(group["devices"], dict) or not group["devices"]:
        raise ParameterError(f"group {name}: devices must be a table of finger counts")
    for device, fingers in group["devices"].items():
        check_count(f"{device} fingers", fingers)


def groups(sizing, connected, cell):
    """Groups in file order, each with its devices and unit finger; every connected device needs a size."""
    seen = set()
    result = []
    for name, group in sizing.get("group", {}).items():
        check_group(name, group)
        devices = []
        for device, fingers in group["devices"].items():
            if device not in connected:
                raise ParameterError(f"{device}: no such device in the {cell}")
            if device in seen:
                raise ParameterError(f"{device}: sized in more than one group")
            seen.add(device)
            devices.append({"name": device, "fingers": fingers})
        result.append({"name": name, "kind": group["kind"], "model": MODELS[group["kind"]],
                       "w": format_um(group["w"]), "l": format_um(group["l"]), "series": group.get("series", 1),
                       "devices": devices})
    missing = connected - seen
    if missing:
        raise ParameterError(f"devices without a size: {sorted(missing)}")
    return result


def source_name(path):
    """The sizing file as named from the project's root, where it lies inside."""
    resolved = Path(path).resolve()
    if resolved.is_relative_to(ROOT):
        return resolved.relative_to(ROOT).as_posix()
    return resolved.name


def render(template, **context):
    """A template beside its cell's code, with the shared instance macros, as SPICE text."""
    template = Path(template)
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader([template.parent, SHARED]),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    text = environment.get_template(template.name).render(**context)
    return text.lstrip("\n") + ("" if text.endswith("\n") else "\n")
