# =============================================================================
# pair_n1.toml  NMOS pair, 2 + 2 fingers, in a P-tap ring
# =============================================================================
name      = "pair_n1"
primitive = "pair"
kind      = "nmos"
w         = 2.5
l         = 2.0
fingers   = [2, 2]
ring      = 0.5
kit       = "ihp-sg13g2"
