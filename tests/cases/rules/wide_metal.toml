# =============================================================================
# wide_metal.toml  small layouts for the own wide-metal spacing measurement
# =============================================================================
# Boxes are [layer, left, bottom, right, top] in um. Each case puts a narrow
# line beside a wide one. Every figure is the hand-calculated gap, and the
# place is the middle of the parallel run.

# ---- M1.e: wider than 0.3 um, run above 1 um, 0.22 um ---------------------------

[[case]]
name   = "m1e_space_0_215"
about  = "0.215 um beside a 0.305 um line over 1.5 um"
boxes  = [["Metal1", 0, 0, 0.305, 3], ["Metal1", 0.52, 0, 0.68, 1.5]]
expect = [
  { rule = "M1.e", layer = "Metal1", figure = 0.215, at = [0.4125, 0.75], passed = false },
  { rule = "M1.f", layer = "Metal1", passed = true },
]

[[case]]
name   = "m1e_space_0_225"
about  = "0.225 um beside a 0.305 um line over 1.5 um"
boxes  = [["Metal1", 0, 0, 0.305, 3], ["Metal1", 0.53, 0, 0.69, 1.5]]
expect = [{ rule = "M1.e", layer = "Metal1", figure = 0.225, at = [0.4175, 0.75], passed = true }]

[[case]]
name   = "m1e_width_0_295"
about  = "0.2 um beside a 0.295 um line, which is not wide"
boxes  = [["Metal1", 0, 0, 0.295, 3], ["Metal1", 0.495, 0, 0.655, 1.5]]
expect = [{ rule = "M1.e", layer = "Metal1", passed = true }]

[[case]]
name   = "m1e_width_0_305"
about  = "0.2 um beside a 0.305 um line"
boxes  = [["Metal1", 0, 0, 0.305, 3], ["Metal1", 0.505, 0, 0.665, 1.5]]
expect = [{ rule = "M1.e", layer = "Metal1", figure = 0.2, at = [0.405, 0.75], passed = false }]

[[case]]
name   = "m1e_run_0_995"
about  = "0.2 um beside a 0.305 um line over 0.995 um"
boxes  = [["Metal1", 0, 0, 0.305, 3], ["Metal1", 0.505, 0, 0.665, 0.995]]
expect = [{ rule = "M1.e", layer = "Metal1", passed = true }]

[[case]]
name   = "m1e_run_1_005"
about  = "0.2 um beside a 0.305 um line over 1.005 um"
boxes  = [["Metal1", 0, 0, 0.305, 3], ["Metal1", 0.505, 0, 0.665, 1.005]]
expect = [{ rule = "M1.e", layer = "Metal1", figure = 0.2, at = [0.405, 0.5025], passed = false }]

[[case]]
name   = "m1e_two_worse_right"
about  = "0.21 um left and 0.2 um right of a 0.4 um line"
boxes  = [
  ["Metal1", 0, 0, 0.4, 3],
  ["Metal1", -0.37, 0, -0.21, 2],
  ["Metal1", 0.6, 0, 0.76, 2],
]
expect = [{ rule = "M1.e", layer = "Metal1", figure = 0.2, at = [0.5, 1], passed = false }]

[[case]]
name   = "m1e_two_worse_left"
about  = "0.2 um left and 0.21 um right of a 0.4 um line, the worse drawn last"
boxes  = [
  ["Metal1", 0.61, 0, 0.77, 2],
  ["Metal1", 0, 0, 0.4, 3],
  ["Metal1", -0.36, 0, -0.2, 2],
]
expect = [{ rule = "M1.e", layer = "Metal1", figure = 0.2, at = [-0.1, 1], passed = false }]

# ---- M1.f: wider than 10 um, run above 10 um, 0.6 um -----------------------------

[[case]]
name   = "m1f_space_0_595"
about  = "0.595 um beside a 10.005 um line over 10.5 um"
boxes  = [["Metal1", 0, 0, 10.005, 12], ["Metal1", 10.6, 0, 10.76, 10.5]]
expect = [
  { rule = "M1.f", layer = "Metal1", figure = 0.595, at = [10.3025, 5.25], passed = false },
  { rule = "M1.e", layer = "Metal1", figure = 0.595, at = [10.3025, 5.25], passed = true },
]

[[case]]
name   = "m1f_space_0_605"
about  = "0.605 um beside a 10.005 um line over 10.5 um"
boxes  = [["Metal1", 0, 0, 10.005, 12], ["Metal1", 10.61, 0, 10.77, 10.5]]
expect = [{ rule = "M1.f", layer = "Metal1", figure = 0.605, at = [10.3075, 5.25], passed = true }]

[[case]]
name   = "m1f_width_9_995"
about  = "0.5 um beside a 9.995 um line over 10.5 um"
boxes  = [["Metal1", 0, 0, 9.995, 12], ["Metal1", 10.495, 0, 10.655, 10.5]]
expect = [
  { rule = "M1.f", layer = "Metal1", passed = true },
  { rule = "M1.e", layer = "Metal1", figure = 0.5, at = [10.245, 5.25], passed = true },
]

[[case]]
name   = "m1f_run_9_995"
about  = "0.5 um beside a 10.005 um line over 9.995 um"
boxes  = [["Metal1", 0, 0, 10.005, 12], ["Metal1", 10.505, 0, 10.665, 9.995]]
expect = [{ rule = "M1.f", layer = "Metal1", passed = true }]

[[case]]
name   = "m1f_run_10_005"
about  = "0.5 um beside a 10.005 um line over 10.005 um"
boxes  = [["Metal1", 0, 0, 10.005, 12], ["Metal1", 10.505, 0, 10.665, 10.005]]
expect = [{ rule = "M1.f", layer = "Metal1", figure = 0.5, at = [10.255, 5.0025], passed = false }]

# ---- Mn.e: Metal2 to Metal5 wider than 0.39 um, run above 1 um, 0.24 um ------------

[[case]]
name   = "m2e_space_0_235"
about  = "Metal2, 0.235 um beside a 0.395 um line over 1.5 um"
boxes  = [["Metal2", 0, 0, 0.395, 3], ["Metal2", 0.63, 0, 0.83, 1.5]]
expect = [
  { rule = "Mn.e", layer = "Metal2", figure = 0.235, at = [0.5125, 0.75], passed = false },
  { rule = "Mn.f", layer = "Metal2", passed = true },
]

[[case]]
name   = "m5e_space_0_245"
about  = "Metal5, 0.245 um beside a 0.395 um line over 1.5 um"
boxes  = [["Metal5", 0, 0, 0.395, 3], ["Metal5", 0.64, 0, 0.84, 1.5]]
expect = [{ rule = "Mn.e", layer = "Metal5", figure = 0.245, at = [0.5175, 0.75], passed = true }]

[[case]]
name   = "m3e_width_0_385"
about  = "Metal3, 0.22 um beside a 0.385 um line, which is not wide"
boxes  = [["Metal3", 0, 0, 0.385, 3], ["Metal3", 0.605, 0, 0.805, 1.5]]
expect = [{ rule = "Mn.e", layer = "Metal3", passed = true }]

[[case]]
name   = "m3e_width_0_395"
about  = "Metal3, 0.22 um beside a 0.395 um line"
boxes  = [["Metal3", 0, 0, 0.395, 3], ["Metal3", 0.615, 0, 0.815, 1.5]]
expect = [{ rule = "Mn.e", layer = "Metal3", figure = 0.22, at = [0.505, 0.75], passed = false }]

[[case]]
name   = "m4e_run_0_995"
about  = "Metal4, 0.22 um beside a 0.395 um line over 0.995 um"
boxes  = [["Metal4", 0, 0, 0.395, 3], ["Metal4", 0.615, 0, 0.815, 0.995]]
expect = [{ rule = "Mn.e", layer = "Metal4", passed = true }]

[[case]]
name   = "m4e_run_1_005"
about  = "Metal4, 0.22 um beside a 0.395 um line over 1.005 um"
boxes  = [["Metal4", 0, 0, 0.395, 3], ["Metal4", 0.615, 0, 0.815, 1.005]]
expect = [{ rule = "Mn.e", layer = "Metal4", figure = 0.22, at = [0.505, 0.5025], passed = false }]

# ---- Mn.f: wider than 10 um, run above 10 um, 0.6 um -----------------------------

[[case]]
name   = "m3f_space_0_595"
about  = "Metal3, 0.595 um beside a 10.005 um line over 10.5 um"
boxes  = [["Metal3", 0, 0, 10.005, 12], ["Metal3", 10.6, 0, 10.8, 10.5]]
expect = [{ rule = "Mn.f", layer = "Metal3", figure = 0.595, at = [10.3025, 5.25], passed = false }]

[[case]]
name   = "m3f_space_0_605"
about  = "Metal3, 0.605 um beside a 10.005 um line over 10.5 um"
boxes  = [["Metal3", 0, 0, 10.005, 12], ["Metal3", 10.61, 0, 10.81, 10.5]]
expect = [{ rule = "Mn.f", layer = "Metal3", figure = 0.605, at = [10.3075, 5.25], passed = true }]

[[case]]
name   = "m2f_width_9_995"
about  = "Metal2, 0.5 um beside a 9.995 um line over 10.5 um"
boxes  = [["Metal2", 0, 0, 9.995, 12], ["Metal2", 10.495, 0, 10.695, 10.5]]
expect = [{ rule = "Mn.f", layer = "Metal2", passed = true }]

[[case]]
name   = "m4f_run_9_995"
about  = "Metal4, 0.5 um beside a 10.005 um line over 9.995 um"
boxes  = [["Metal4", 0, 0, 10.005, 12], ["Metal4", 10.505, 0, 10.705, 9.995]]
expect = [{ rule = "Mn.f", layer = "Metal4", passed = true }]

[[case]]
name   = "m5f_run_10_005"
about  = "Metal5, 0.5 um beside a 10.005 um line over 10.005 um"
boxes  = [["Metal5", 0, 0, 10.005, 12], ["Metal5", 10.505, 0, 10.705, 10.005]]
expect = [{ rule = "Mn.f", layer = "Metal5", figure = 0.5, at = [10.255, 5.0025], passed = false }]

# ---- TM2.bR: wider than 5 um, run above 50 um, 5 um --------------------------------

[[case]]
name   = "tm2_space_4_995"
about  = "4.995 um beside a 5.005 um line over 55 um"
boxes  = [["TopMetal2", 0, 0, 5.005, 60], ["TopMetal2", 10, 0, 12, 55]]
expect = [{ rule = "TM2.bR", layer = "TopMetal2", figure = 4.995, at = [7.5025, 27.5], passed = false }]

[[case]]
name   = "tm2_space_5_005"
about  = "5.005 um beside a 5.005 um line over 55 um"
boxes  = [["TopMetal2", 0, 0, 5.005, 60], ["TopMetal2", 10.01, 0, 12.01, 55]]
expect = [{ rule = "TM2.bR", layer = "TopMetal2", figure = 5.005, at = [7.5075, 27.5], passed = true }]

[[case]]
name   = "tm2_width_4_995"
about  = "4 um beside a 4.995 um line over 55 um"
boxes  = [["TopMetal2", 0, 0, 4.995, 60], ["TopMetal2", 8.995, 0, 10.995, 55]]
expect = [{ rule = "TM2.bR", layer = "TopMetal2", passed = true }]

[[case]]
name   = "tm2_run_49_995"
about  = "4 um beside a 5.005 um line over 49.995 um"
boxes  = [["TopMetal2", 0, 0, 5.005, 60], ["TopMetal2", 9.005, 0, 11.005, 49.995]]
expect = [{ rule = "TM2.bR", layer = "TopMetal2", passed = true }]

[[case]]
name   = "tm2_run_50_005"
about  = "4 um beside a 5.005 um line over 50.005 um"
boxes  = [["TopMetal2", 0, 0, 5.005, 60], ["TopMetal2", 9.005, 0, 11.005, 50.005]]
expect = [{ rule = "TM2.bR", layer = "TopMetal2", figure = 4, at = [7.005, 25.0025], passed = false }]

# ---- two parts of one shape ----------------------------------------------------------

[[case]]
name   = "m1e_notch"
about  = "a 0.2 um slot, 2 um deep, between two 0.9 um arms of one shape"
boxes  = [
  ["Metal1", 0, 0, 2, 1],
  ["Metal1", 0, 1, 0.9, 3],
  ["Metal1", 1.1, 1, 2, 3],
]
expect = [{ rule = "M1.e", layer = "Metal1", passed = true }]
