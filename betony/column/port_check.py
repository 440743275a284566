# =============================================================================
# port_check.py  post script of the read-port bench
# =============================================================================
"""Reads the log of benches/column/port.sp in $SIGNOFF_DIR and prints the
port's unit current over the unit current that the parameter iu applies.
"""
import sys

from betony import spice
from betony.spice import SpiceError


def iu_ratio(text):
    """The port's current over the applied unit current, from the bench's log."""
    found = spice.values(text)
    port, applied = spice.logged(found, "iu_na"), spice.logged(found, "iu_applied_na")
    if applied <= 0:
        raise SpiceError(f"the applied unit current is {applied:g} nA, not positive")
    return port / applied


def figures(folder):
    return [("iu_ratio", iu_ratio(spice.run_log(folder)))]


def main(argv=None):
    args = spice.post_parser(__doc__.splitlines()[0]).parse_args(argv)
    return spice.print_figures("port_check", args.folder, figures, (SpiceError, OSError))


if __name__ == "__main__":
    sys.exit(main())
