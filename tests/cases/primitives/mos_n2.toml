# =============================================================================
# mos_n2.toml  least NMOS the generator draws, in the narrowest ring
# =============================================================================
name      = "mos_n2"
primitive = "mos"
kind      = "nmos"
w         = 0.3
l         = 0.13
fingers   = 1
ring      = 0.3
kit       = "ihp-sg13g2"
