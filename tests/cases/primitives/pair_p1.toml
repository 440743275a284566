# =============================================================================
# pair_p1.toml  PMOS pair, 4 + 4 fingers, in an N-well ring
# =============================================================================
name      = "pair_p1"
primitive = "pair"
kind      = "pmos"
w         = 2.0
l         = 1.0
fingers   = [4, 4]
ring      = 0.5
kit       = "ihp-sg13g2"
