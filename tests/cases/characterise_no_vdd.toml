# ======================================================================
# characterise_no_vdd.toml   Corner without its supply voltage
# ======================================================================

[[corner]]
name    = "tt_025C_1v80"
process = "tt"
temp    = 25
