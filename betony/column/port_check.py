# =============================================================================
# port_check.py  post script of the read-port bench
# =============================================================================
"""Reads the log of benches/column/port.sp in $SIGNOFF_DIR and prints the
port's unit current over the unit current that the parameter iu applies.
"""
import math
import sys
from pathlib import Path

from betony import spice
from betony.spice import SpiceError


def printed(text, names):
    """The named figures of an ngspice log, each printed once or more as a finite number."""
    found = spice.values(text)
    result = {}
    for name in names:
        if name not in found:
            raise SpiceError(f"no '{name} = number' line in the log")
        if not math.isfinite(found[name]):
            raise SpiceError(f"{name} is {found[name]!r}, not a finite number")
        result[name] = found[name]
    return result


def iu_ratio(text):
    """The port's current over the applied unit current, from the bench's log."""
    values = printed(text, ("iu_na", "iu_applied_na"))
    if values["iu_applied_na"] <= 0:
        raise SpiceError(f"the applied unit current is {values['iu_applied_na']:g} nA, not positive")
    return values["iu_na"] / values["iu_applied_na"]


def figures(folder):
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise SpiceError(f"{log}: missing")
    return [("iu_ratio", iu_ratio(log.read_text()))]


def main(argv=None):
    args = spice.post_parser(__doc__.splitlines()[0]).parse_args(argv)
    return spice.print_figures("port_check", args.folder, figures, (SpiceError, OSError))


if __name__ == "__main__":
    sys.exit(main())
