# ======================================================================
# characterise_no_spice.toml   Configuration without simulator options
# ======================================================================

[spice]
models = "sky130A"
