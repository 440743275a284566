# =============================================================================
# mos_n1.toml  single NMOS, four fingers, in a P-tap ring
# =============================================================================
name      = "mos_n1"
primitive = "mos"
kind      = "nmos"
w         = 2.0
l         = 1.0
fingers   = 4
ring      = 0.5
kit       = "ihp-sg13g2"
