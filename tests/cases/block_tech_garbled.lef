# ======================================================================
# block_tech_garbled.lef   Text that is not LEF
# ======================================================================

layers: li1 met1 met2
pitch = 0.48, 0.37, 0.48
END LIBRARY
