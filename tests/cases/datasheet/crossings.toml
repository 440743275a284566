# =============================================================================
# crossings.toml  the test configuration with one crossing corner
# =============================================================================
include = "tests/cases/datasheet/config.toml"
name    = "case_crossings"

[[corner]]
name    = "tt_low"
process = "tt"
vdd     = 1.08
temp    = 27
params  = { ibias = "0.8u" }
