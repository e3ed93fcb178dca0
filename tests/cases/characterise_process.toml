# ======================================================================
# characterise_process.toml   Corner with an unknown process
# ======================================================================

[[corner]]
name    = "tt_025C_1v80"
process = "typical"
vdd     = 1.80
temp    = 25
