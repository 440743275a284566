# =============================================================================
# symbol.py  xschem symbol against the subcircuit ports
# =============================================================================
"""Checks that an xschem symbol and its testbench agree with a subcircuit's ports."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from betony.views.pins import PinError, spice_text, subckt_ports

PIN_LAYER = "5"
GROUND_NETS = ("0", "gnd")

# brace groups that follow each element tag of an xschem file
BRACES = {"v": 1, "G": 1, "K": 1, "V": 1, "S": 1, "E": 1, "F": 1,
          "L": 1, "B": 1, "A": 1, "P": 1, "N": 1, "T": 2, "C": 2}

ATTRIBUTE = re.compile(r'([A-Za-z_][\w]*)\s*=\s*("(?:[^"\\]|\\.)*"|\S*)')


class SymbolError(PinError):
    pass


# ---- xschem in batch mode -----------------------------------------------------

def netlist(schematic, folder, rcfile=None, name=None, timeout=120):
    """Netlists a schematic into folder and returns the path of the SPICE netlist.

    The rc file defaults to the xschemrc next to the schematic.
    """
    schematic = Path(schematic).resolve()
    folder = Path(folder).resolve()
    rcfile = Path(rcfile).resolve() if rcfile else schematic.parent / "xschemrc"
    name = name or f"{schematic.stem}.spice"
    for path, what in ((schematic, "schematic"), (rcfile, "rc file")):
        if not path.is_file():
            raise SymbolError(f"{path}: no such {what}")

    # Some xschem runs exit 1 without a netlist when HOME has no .xschem
    # folder, and CI runs with an empty HOME, so every run gets its own.
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    output = folder / name
    output.unlink(missing_ok=True)

    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "--tcl", "set undo_type memory",
               "-o", str(folder), "-N", name, str(schematic)]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout,
                                env=dict(os.environ, HOME=str(home)))
    except FileNotFoundError as error:
        raise SymbolError("xschem is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SymbolError(f"xschem ran past {timeout} s on {schematic}") from error
    if result.returncode != 0:
        tail = (result.stderr or result.stdout).strip().splitlines()[-3:]
        raise SymbolError(f"xschem exited {result.returncode} on {schematic}: {' '.join(tail)}")
    if not output.is_file() or not output.read_text().strip():
        raise SymbolError(f"xschem wrote no netlist {output}")
    missing = re.findall(r"^\*+\s*(\S+)\s.*IS MISSING", output.read_text(), re.M)
    if missing:
        raise SymbolError(f"{output}: xschem did not find the symbols of {', '.join(missing)}")
    return output


# ---- netlist ------------------------------------------------------------------

def instance_line(path, instance):
    """The line of one instance in a SPICE netlist, continuation lines joined."""
    text = spice_text(path, SymbolError)

    missing = re.search(rf"^\*+\s*{re.escape(instance)}\s.*IS MISSING", text, re.M | re.I)
    if missing:
        raise SymbolError(f"{path}: xschem did not find the symbol of {instance}")
    found = [line.strip() for line in text.splitlines()
             if line.split() and line.split()[0].lower() == instance.lower()]
    if len(found) != 1:
        raise SymbolError(f"{path}: {len(found)} lines of instance {instance}, expected one")
    return found[0]


def instance_nets(line):
    """The nets and the subcircuit name of an instance line."""
    words = [word for word in line.split() if "=" not in word]
    if len(words) < 3:
        raise SymbolError(f"instance line '{line}' has no nets")
    return words[1:-1], words[-1]


# ---- symbol file --------------------------------------------------------------

def elements(path):
    """The elements of an xschem file, each a tag, its fields and its brace groups."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError as error:
        raise SymbolError(f"{path}: no such file") from error
    except UnicodeDecodeError as error:
        raise SymbolError(f"{path}: not a text file") from error
    except OSError as error:
        raise SymbolError(f"{path}: {error.strerror}") from error
    if not re.match(r"\s*[A-Za-z] \{", text):
        raise SymbolError(f"{path}: not an xschem file")

    result = []
    position = 0
    while True:
        while position < len(text) and text[position].isspace():
            position += 1
        if position == len(text):
            if not any(tag == "v" for tag, _, _ in result):
                raise SymbolError(f"{path}: no xschem version line")
            return result
        tag = text[position]
        if tag not in BRACES:
            line = text.count("\n", 0, position) + 1
            raise SymbolError(f"{path}: line {line}: unknown element '{tag}'")
        position += 1
        fields, groups = [], []
        while len(groups) < BRACES[tag]:
            while position < len(text) and text[position] in " \t\r":
                position += 1
            if position == len(text) or text[position] == "\n":
                line = text.count("\n", 0, position) + 1
                raise SymbolError(f"{path}: line {line}: element '{tag}' ends early")
            if text[position] == "{":
                group, position = brace_group(path, text, position)
                groups.append(group)
            else:
                end = position
                while end < len(text) and not text[end].isspace() and text[end] != "{":
                    end += 1
                fields.append(text[position:end])
                position = end
        result.append((tag, fields, groups))


def brace_group(path, text, start):
    """The text inside the braces that open at start, and the position after them."""
    depth = 0
    position = start
    while position < len(text):
        character = text[position]
        if character == "\\":
            position += 2
            continue
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
            if depth == 0:
                return text[start + 1:position], position + 1
        position += 1
    line = text.count("\n", 0, start) + 1
    raise SymbolError(f"{path}: line {line}: brace not closed")


def attributes(text):
    return {key: value[1:-1] if value.startswith('"') else value for key, value in ATTRIBUTE.findall(text)}


def symbol_pins(path):
    """The pin names of a symbol in the order xschem netlists them."""
    pins = []
    for tag, fields, groups in elements(path):
        if tag == "B" and fields and fields[0] == PIN_LAYER:
            pin = attributes(groups[0])
            if not pin.get("name"):
                raise SymbolError(f"{path}: a pin has no name")
            pins.append(pin)
    if not pins:
        raise SymbolError(f"{path}: no pins")

    # xschem orders pins by sim_pinnumber only when every pin carries one
    numbered = [pin for pin in pins if "sim_pinnumber" in pin]
    if numbered and len(numbered) != len(pins):
        raise SymbolError(f"{path}: {len(numbered)} of {len(pins)} pins have a sim_pinnumber, expected all or none")
    if numbered:
        try:
            numbers = [int(pin["sim_pinnumber"]) for pin in pins]
        except ValueError as error:
            raise SymbolError(f"{path}: a sim_pinnumber is not a whole number") from error
        if len(set(numbers)) != len(numbers):
            raise SymbolError(f"{path}: sim_pinnumber values repeat")
        pins = [pin for _, pin in sorted(zip(numbers, pins), key=lambda pair: pair[0])]
    return [pin["name"] for pin in pins]


# ---- comparison ---------------------------------------------------------------

def same_net(port, net, grounded):
    return net == port or (port in grounded and net.lower() in GROUND_NETS)


def compare(ports, pins, nets, grounded=("vss",)):
    """One row per position: port, symbol pin, testbench net and whether all agree.

    A grounded port may appear on the testbench as net 0 or GND.
    """
    rows = []
    for index in range(max(len(ports), len(pins), len(nets))):
        port, pin, net = (names[index] if index < len(names) else None for names in (ports, pins, nets))
        good = port is not None and pin == port and net is not None and same_net(port, net, grounded)
        rows.append((index + 1, port, pin, net, good))
    return rows


def check(schematic, symbol, spice, instance, folder, cell="ddcc", rcfile=None, grounded=("vss",)):
    """Rows of compare for a testbench, its symbol and the subcircuit, and the cell on the instance line."""
    ports = subckt_ports(spice, cell)
    pins = symbol_pins(symbol)
    line = instance_line(netlist(schematic, folder, rcfile), instance)
    nets, used = instance_nets(line)
    return compare(ports, pins, nets, grounded), used, line


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("schematic", help="testbench schematic that places the symbol")
    parser.add_argument("--symbol", required=True, help="xschem symbol of the cell")
    parser.add_argument("--spice", required=True, help="SPICE file that holds the subcircuit")
    parser.add_argument("--instance", required=True, help="name of the instance on the testbench")
    parser.add_argument("--cell", default="ddcc", help="subcircuit name (default ddcc)")
    parser.add_argument("--rcfile", help="xschem rc file (default xschemrc next to the schematic)")
    parser.add_argument("--ground", nargs="*", default=["vss"], help="ports that may be net 0 or GND")
    parser.add_argument("--folder", default="build/symbol", help="run folder for xschem")
    args = parser.parse_args(argv)

    try:
        Path(args.folder).mkdir(parents=True, exist_ok=True)
        rows, used, line = check(args.schematic, args.symbol, args.spice, args.instance, args.folder,
                                 args.cell, args.rcfile, tuple(args.ground))
    except (PinError, OSError) as error:
        print(f"symbol: {error}", file=sys.stderr)
        return 2

    print(f"{'pin':<4} {'port':<8} {'symbol':<8} {'net':<8} result")
    for index, port, pin, net, good in rows:
        print(f"{index:<4} {port or '-':<8} {pin or '-':<8} {net or '-':<8} {'ok' if good else 'MISMATCH'}")
    wrong = [port or pin or net for _, port, pin, net, good in rows if not good]
    if used != args.cell:
        print(f"symbol: instance line '{line}' calls {used}, expected {args.cell}", file=sys.stderr)
        return 1
    if wrong:
        print(f"symbol: pins {', '.join(wrong)} do not match the ports of {args.cell}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
