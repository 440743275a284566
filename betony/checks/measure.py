# =============================================================================
# measure.py  own LU.b and wide-metal findings of a layout
# =============================================================================
from betony.checks import latchup, wide_metal
from betony.checks.layout import read_layout

LAYERS = latchup.LAYERS + wide_metal.LAYERS


def measure_layout(layout, layers):
    """Returns (cell name, findings) for every top cell, LU.b first."""
    results = []
    for cell in layout.top_cells():
        findings = [latchup.measure(layout, cell, layers)]
        findings += wide_metal.measure(layout, cell, layers)
        results.append((cell.name, findings))
    return results


def measure_file(path, layers):
    return measure_layout(read_layout(path), layers)
