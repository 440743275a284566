# =============================================================================
# config.toml  small configuration for the datasheet tests
# =============================================================================
kind = "analog"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.2
temp    = 125
res     = "wcs"
cap     = "wcs"

[[bench]]
name = "op"
deck = "benches/ddcc/op.sp"

[[bench]]
name = "ac"
deck = "benches/ddcc/ac.sp"

[[bench]]
name = "dc"
deck = "benches/ddcc/dc.sp"

[[bench]]
name = "track"
deck = "benches/ddcc/track.sp"

[[spec]]
name   = "idd"
figure = "op.idd_ua"
max    = 15
unit   = "uA"
about  = "supply current"

[[spec]]
name   = "bw_x"
figure = "ac.bw_x_mhz"
min    = 1
unit   = "MHz"
about  = "bandwidth"

[[spec]]
name   = "alpha"
figure = "dc.alpha"
min    = 0.95
max    = 1.05
about  = "current transfer"

[[spec]]
name      = "tracking"
figure    = "track.err_mv"
max       = 15
unit      = "mV"
samples   = 3
statistic = "3sigma"
about     = "tracking over mismatch"

[[spec]]
name    = "noise_y1"
figure  = "ac.bw_x_mhz"
max     = 80
unit    = "nV/sqrt(Hz)"
stretch = true
about   = "noise, a stretch row"

[[spec]]
name    = "area"
figure  = "ddcc.area_um2"
max     = 1500
unit    = "um2"
stretch = true
about   = "block area"
