# =============================================================================
# mos_p2.toml  least PMOS the generator draws, in the narrowest ring
# =============================================================================
name      = "mos_p2"
primitive = "mos"
kind      = "pmos"
w         = 0.3
l         = 0.13
fingers   = 1
ring      = 0.3
kit       = "ihp-sg13g2"
