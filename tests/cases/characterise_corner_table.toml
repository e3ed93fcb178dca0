# ======================================================================
# characterise_corner_table.toml   Corner written as a table
# ======================================================================

# A single [corner] table in place of the [[corner]] array
[corner]
name    = "tt_025C_1v80"
process = "tt"
vdd     = 1.80
temp    = 25
