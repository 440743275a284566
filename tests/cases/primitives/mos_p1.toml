# =============================================================================
# mos_p1.toml  single PMOS, two fingers, in an N-well ring
# =============================================================================
name      = "mos_p1"
primitive = "mos"
kind      = "pmos"
w         = 1.5
l         = 0.5
fingers   = 2
ring      = 0.5
kit       = "ihp-sg13g2"
