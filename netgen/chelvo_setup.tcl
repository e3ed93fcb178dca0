# ======================================================================
# chelvo_setup.tcl   Netgen setup for device-level LVS of chelvo_sc
# ======================================================================

# Every line is a literal command, because the LVS audit reads the setup
# as data and refuses a loop, a condition or a substitution.

# Netgen merges parallel instances of any class unless told otherwise,
# and three decaps in parallel then compare equal to two. Only the two
# device classes below may merge.
property parallel none

# Drain and source
permute {-circuit1 sky130_fd_pr__nfet_01v8} 1 3
permute {-circuit2 sky130_fd_pr__nfet_01v8} 1 3
permute {-circuit1 sky130_fd_pr__pfet_01v8_hvt} 1 3
permute {-circuit2 sky130_fd_pr__pfet_01v8_hvt} 1 3

# Fingers of equal length as one device of their summed width
property {-circuit1 sky130_fd_pr__nfet_01v8} parallel enable
property {-circuit2 sky130_fd_pr__nfet_01v8} parallel enable
property {-circuit1 sky130_fd_pr__pfet_01v8_hvt} parallel enable
property {-circuit2 sky130_fd_pr__pfet_01v8_hvt} parallel enable
property {-circuit1 sky130_fd_pr__nfet_01v8} parallel {l critical} {w add}
property {-circuit2 sky130_fd_pr__nfet_01v8} parallel {l critical} {w add}
property {-circuit1 sky130_fd_pr__pfet_01v8_hvt} parallel {l critical} {w add}
property {-circuit2 sky130_fd_pr__pfet_01v8_hvt} parallel {l critical} {w add}

# Relative to the mean of the two values. 1e-4 still shows one 5 nm grid
# step on a 50 um device and lies far above the rounding of summed fingers.
property {-circuit1 sky130_fd_pr__nfet_01v8} tolerance {w 1e-4} {l 1e-4}
property {-circuit2 sky130_fd_pr__nfet_01v8} tolerance {w 1e-4} {l 1e-4}
property {-circuit1 sky130_fd_pr__pfet_01v8_hvt} tolerance {w 1e-4} {l 1e-4}
property {-circuit2 sky130_fd_pr__pfet_01v8_hvt} tolerance {w 1e-4} {l 1e-4}

# Junction areas and perimeters, which ext2spice writes and the
# schematics leave out
property {-circuit1 sky130_fd_pr__nfet_01v8} delete ad as pd ps
property {-circuit1 sky130_fd_pr__pfet_01v8_hvt} delete ad as pd ps
