# ======================================================================
# characterise_zero_vdd.toml   Corner with a supply of 0 V
# ======================================================================

[[corner]]
name    = "tt_025C_1v80"
process = "tt"
vdd     = 0.0
temp    = 25
