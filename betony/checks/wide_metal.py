# =============================================================================
# wide_metal.py  own measurement of the wide-line metal spacing
# =============================================================================
"""Least spacing beside a wide metal line over a long parallel run.

A line is wide where the metal survives a shrink and regrowth by half the
width threshold, so a line exactly at the threshold is not wide. Spacing is
measured from the wide part of a line to every other metal shape facing it,
over a parallel run longer than the run threshold, in Euclidean distance.
Two parts of one merged shape (a notch) are not measured against each other,
as in the kit's deck, where the plain space rules cover them.

Each rule is searched out to WINDOW times its limit. A figure beyond that
prints as none.
"""

import klayout.db as kdb

from betony import tech
from betony.checks.layout import Finding, dbu_count, flat, micrometres, place

WINDOW = 4
RULES = {
    "Metal1": ["M1.e", "M1.f"],
    "Metal2": ["Mn.e", "Mn.f"],
    "Metal3": ["Mn.e", "Mn.f"],
    "Metal4": ["Mn.e", "Mn.f"],
    "Metal5": ["Mn.e", "Mn.f"],
    "TopMetal2": ["TM2.bR"],
}
LAYERS = list(RULES)


def wide_part(metal, width):
    half = width // 2
    return metal.sized(-half).sized(half)


def run_middle(pair):
    """Middle of the parallel run of two facing edges, or of their box where they are not Manhattan."""
    first, second = pair.first, pair.second
    if first.dx() == 0 and second.dx() == 0:
        low = max(min(first.y1, first.y2), min(second.y1, second.y2))
        high = min(max(first.y1, first.y2), max(second.y1, second.y2))
        return kdb.DPoint((first.x1 + second.x1) / 2, (low + high) / 2)
    if first.dy() == 0 and second.dy() == 0:
        low = max(min(first.x1, first.x2), min(second.x1, second.x2))
        high = min(max(first.x1, first.x2), max(second.x1, second.x2))
        return kdb.DPoint((low + high) / 2, (first.y1 + second.y1) / 2)
    center = pair.bbox().center()
    return kdb.DPoint(center.x, center.y)


def closest(pairs):
    """The pair of least distance, the leftmost, then lowest of equals."""
    return min(pairs.each(), key=lambda pair: (pair.distance(), run_middle(pair).x,
                                                run_middle(pair).y))


def measure_rule(layout, metal, layer, rule):
    dbu = layout.dbu
    width_um, run_um = tech.WIDE_LINES[rule]
    limit_um = tech.rule(rule)
    window_um = WINDOW * limit_um
    wide = wide_part(metal, dbu_count(width_um, dbu))
    if wide.is_empty():
        return Finding(rule, layer, True, f"no line wider than {width_um:g} um")
    pairs = metal.separation_check(wide, dbu_count(window_um, dbu), False, kdb.Metrics.Euclidian,
                                   None, dbu_count(run_um, dbu) + 1, None)
    if pairs.is_empty():
        return Finding(rule, layer, True,
                       f"none under {window_um:g} um beside a line wider than {width_um:g} um "
                       f"over a run above {run_um:g} um")

    pair = closest(pairs)
    figure = pair.distance() * dbu
    at = micrometres(layout, run_middle(pair))
    passed = pair.distance() >= dbu_count(limit_um, dbu)
    text = f"least {figure:.3f} um at {place(at)} um, limit {limit_um:g} um"
    return Finding(rule, layer, passed, text, figure, at)


def measure(layout, cell, layers):
    """Every wide-line finding of one top cell, flattened, for each metal layer that it draws."""
    findings = []
    for layer, rules in RULES.items():
        metal = flat(layout, cell, layers[layer])
        if not metal.is_empty():
            findings += [measure_rule(layout, metal, layer, rule) for rule in rules]
    return findings
