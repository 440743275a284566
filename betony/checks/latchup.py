# =============================================================================
# latchup.py  own measurement of the substrate-tie distance (LU.b)
# =============================================================================
"""Largest distance from any part of N+ Activ in PWell to a substrate tie.

N+ Activ is Activ without pSD outside NWell, and a substrate tie is Activ
under pSD outside NWell. The distance is found by bisection on the reach of
the ties, which is the ties grown by a disc drawn as an inscribed polygon of
SIDES corners on the 1 nm grid. The polygon falls short of the disc by at
most 3 nm at 20 um, so a figure may read that much high and never reads low.
"""

import math

import klayout.db as kdb

from betony import tech
from betony.checks.layout import Finding, dbu_count, flat, micrometres, place

LAYERS = ["Activ", "pSD", "NWell"]
RULE = "LU.b"
LIMIT_UM = tech.rule(RULE)
SIDES = 256
RESOLUTION_NM = 1


def disc(radius):
    """A disc of the given radius in nm, drawn inside the true circle.

    The corners are cut towards the centre onto the 1 nm grid, because a
    corner rounded outwards would let a tie reach a little too far.
    """
    corners = [kdb.Point(int(radius * math.cos(2 * math.pi * k / SIDES)),
                         int(radius * math.sin(2 * math.pi * k / SIDES)))
               for k in range(SIDES)]
    return kdb.Region(kdb.Polygon(corners))


def reach(ties, radius):
    """Every point within the radius of a tie, a little less at most."""
    if radius <= 0:
        return ties.dup()
    shape = disc(radius)
    result = ties.dup()
    for edge in ties.edges().each():
        result += shape.minkowski_sum(edge)
    return result.merged()


def beyond(nplus, ties, radius):
    return nplus - reach(ties, radius)


def first_piece(region):
    """The leftmost, then lowest piece, so that the place printed does not depend on the drawing order."""
    return min(region.each(), key=lambda polygon: (polygon.bbox().center().x, polygon.bbox().center().y))


def largest_distance(nplus, ties):
    """Returns (distance in nm, the place farthest from every tie)."""
    box = nplus.bbox() + ties.bbox()
    low, high = 0, int(math.ceil(math.hypot(box.width(), box.height()))) + 1
    while not beyond(nplus, ties, high).is_empty():
        high *= 2
    remainder = beyond(nplus, ties, low)
    while high - low > RESOLUTION_NM:
        middle = (low + high) // 2
        left = beyond(nplus, ties, middle)
        if left.is_empty():
            high = middle
        else:
            low, remainder = middle, left
    return high, first_piece(remainder).bbox().center()


def measure(layout, cell, layers):
    """The LU.b finding of one top cell, flattened."""
    activ = flat(layout, cell, layers["Activ"])
    implant = flat(layout, cell, layers["pSD"])
    well = flat(layout, cell, layers["NWell"])
    nplus = (activ - implant - well).merged()
    ties = ((activ & implant) - well).merged()

    if nplus.is_empty():
        return Finding(RULE, "Activ", True, "no N+ Activ outside NWell")
    if ties.is_empty():
        at = micrometres(layout, first_piece(nplus).bbox().center())
        return Finding(RULE, "Activ", False, f"no substrate tie, N+ Activ at {place(at)} um", at=at)

    distance, point = largest_distance(nplus, ties)
    figure = distance * layout.dbu
    at = micrometres(layout, point)
    limit = dbu_count(LIMIT_UM, layout.dbu)
    passed = beyond(nplus, ties, limit).is_empty()
    text = f"largest {figure:.3f} um at {place(at)} um, limit {LIMIT_UM:g} um"
    return Finding(RULE, "Activ", passed, text, figure, at)
