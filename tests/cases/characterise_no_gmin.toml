# ======================================================================
# characterise_no_gmin.toml   Simulator options that leave gmin unset
# ======================================================================

[spice]
options = "rshunt=1e12"
