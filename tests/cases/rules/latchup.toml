# =============================================================================
# latchup.toml  small layouts for the own LU.b measurement
# =============================================================================
# Boxes are [layer, left, bottom, right, top] in um. Activ alone is N+ Activ,
# and Activ under pSD outside NWell is a substrate tie. Every figure is the
# hand-calculated distance of the farthest part of N+ Activ from a tie.

# ---- straight distance at the limit ------------------------------------------

[[case]]
name   = "tie_at_19_9"
about  = "far edge of the N+ Activ 19.9 um from the tie"
boxes  = [
  ["Activ", 0, 0, 1, 1],
  ["Activ", 19.9, -1, 21.9, 2],
  ["pSD",   19.9, -1, 21.9, 2],
]
expect = [{ rule = "LU.b", figure = 19.9, at = [0, 0.5], passed = true }]

[[case]]
name   = "tie_at_20_1"
about  = "far edge of the N+ Activ 20.1 um from the tie"
boxes  = [
  ["Activ", 0, 0, 1, 1],
  ["Activ", 20.1, -1, 22.1, 2],
  ["pSD",   20.1, -1, 22.1, 2],
]
expect = [{ rule = "LU.b", figure = 20.1, at = [0, 0.5], passed = false }]

# ---- corner to corner, 11.94 by 15.92 um and 12.06 by 16.08 um --------------------

[[case]]
name   = "corner_at_19_9"
about  = "far corner of the N+ Activ 19.9 um from the tie's corner"
boxes  = [
  ["Activ", 0, 0, 0.5, 0.5],
  ["Activ", 11.94, 15.92, 12.94, 16.92],
  ["pSD",   11.94, 15.92, 12.94, 16.92],
]
expect = [{ rule = "LU.b", figure = 19.9, at = [0, 0], passed = true }]

[[case]]
name   = "corner_at_20_1"
about  = "far corner of the N+ Activ 20.1 um from the tie's corner"
boxes  = [
  ["Activ", 0, 0, 0.5, 0.5],
  ["Activ", 12.06, 16.08, 13.06, 17.08],
  ["pSD",   12.06, 16.08, 13.06, 17.08],
]
expect = [{ rule = "LU.b", figure = 20.1, at = [0, 0], passed = false }]

# ---- inside a ring, farthest at the middle of the hole ------------------------

[[case]]
name   = "ring_hole_39_8"
about  = "N+ Activ in the middle of a ring whose hole is 39.8 um square"
boxes  = [
  ["Activ", -1, -1, 40.8, 0], ["pSD", -1, -1, 40.8, 0],
  ["Activ", -1, 39.8, 40.8, 40.8], ["pSD", -1, 39.8, 40.8, 40.8],
  ["Activ", -1, 0, 0, 39.8], ["pSD", -1, 0, 0, 39.8],
  ["Activ", 39.8, 0, 40.8, 39.8], ["pSD", 39.8, 0, 40.8, 39.8],
  ["Activ", 19.4, 19.4, 20.4, 20.4],
]
expect = [{ rule = "LU.b", figure = 19.9, at = [19.9, 19.9], passed = true }]

[[case]]
name   = "ring_hole_40_2"
about  = "N+ Activ in the middle of a ring whose hole is 40.2 um square"
boxes  = [
  ["Activ", -1, -1, 41.2, 0], ["pSD", -1, -1, 41.2, 0],
  ["Activ", -1, 40.2, 41.2, 41.2], ["pSD", -1, 40.2, 41.2, 41.2],
  ["Activ", -1, 0, 0, 40.2], ["pSD", -1, 0, 0, 40.2],
  ["Activ", 40.2, 0, 41.2, 40.2], ["pSD", 40.2, 0, 41.2, 40.2],
  ["Activ", 19.6, 19.6, 20.6, 20.6],
]
expect = [{ rule = "LU.b", figure = 20.1, at = [20.1, 20.1], passed = false }]

# ---- every part, not only the nearest ------------------------------------------

[[case]]
name   = "strip_far_end"
about  = "N+ strip that starts 1 um from the tie and ends 26 um from it"
boxes  = [
  ["Activ", 0, 0, 25, 1],
  ["Activ", -2, 0, -1, 1],
  ["pSD",   -2, 0, -1, 1],
]
expect = [{ rule = "LU.b", figure = 26, at = [25, 0.5], passed = false }]

# ---- two violations, the worse on either side -------------------------------------

[[case]]
name   = "two_islands_worse_right"
about  = "islands 22 um left and 23 um right of one tie"
boxes  = [
  ["Activ", 0, 0, 1, 1],
  ["pSD",   0, 0, 1, 1],
  ["Activ", -22, 0, -21, 1],
  ["Activ", 23, 0, 24, 1],
]
expect = [{ rule = "LU.b", figure = 23, at = [24, 0.5], passed = false }]

[[case]]
name   = "two_islands_worse_left"
about  = "islands 23 um left and 22 um right of one tie, the worse drawn first"
boxes  = [
  ["Activ", -23, 0, -22, 1],
  ["Activ", 22, 0, 23, 1],
  ["Activ", 0, 0, 1, 1],
  ["pSD",   0, 0, 1, 1],
]
expect = [{ rule = "LU.b", figure = 23, at = [-23, 0.5], passed = false }]

# ---- what counts as N+ Activ and as a tie -----------------------------------------

[[case]]
name   = "no_nplus"
about  = "a tie alone"
boxes  = [
  ["Activ", 0, 0, 1, 1],
  ["pSD",   0, 0, 1, 1],
]
expect = [{ rule = "LU.b", passed = true }]

[[case]]
name   = "nplus_in_nwell"
about  = "N+ Activ inside NWell, an N-well tie, 30 um from the substrate tie"
boxes  = [
  ["Activ", 0, 0, 1, 1],
  ["NWell", -1, -1, 2, 2],
  ["Activ", 30, 0, 31, 1],
  ["pSD",   30, 0, 31, 1],
]
expect = [{ rule = "LU.b", passed = true }]

[[case]]
name   = "no_tie"
about  = "N+ Activ with no substrate tie at all"
boxes  = [["Activ", 0, 0, 1, 1]]
expect = [{ rule = "LU.b", passed = false }]

[[case]]
name   = "pplus_in_nwell_is_no_tie"
about  = "P+ Activ inside NWell next to the N+ Activ, the substrate tie 20.1 um away"
boxes  = [
  ["Activ", 0, 0, 1, 1],
  ["Activ", 2, 0, 3, 1],
  ["pSD",   2, 0, 3, 1],
  ["NWell", 1.5, -0.5, 3.5, 1.5],
  ["Activ", 20.1, -1, 22.1, 2],
  ["pSD",   20.1, -1, 22.1, 2],
]
expect = [{ rule = "LU.b", figure = 20.1, at = [0, 0.5], passed = false }]
