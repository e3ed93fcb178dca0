# ======================================================================
# lvs_setup.tcl   netgen setup of the audit cases, two MOS classes
# ======================================================================

property parallel none
permute {-circuit1 sky130_fd_pr__nfet_01v8} 1 3
permute {-circuit2 sky130_fd_pr__nfet_01v8} 1 3
permute {-circuit1 sky130_fd_pr__pfet_01v8_hvt} 1 3
permute {-circuit2 sky130_fd_pr__pfet_01v8_hvt} 1 3
property {-circuit1 sky130_fd_pr__nfet_01v8} parallel enable
property {-circuit2 sky130_fd_pr__nfet_01v8} parallel enable
property {-circuit1 sky130_fd_pr__pfet_01v8_hvt} parallel enable
property {-circuit2 sky130_fd_pr__pfet_01v8_hvt} parallel enable
property {-circuit1 sky130_fd_pr__nfet_01v8} parallel {l critical} {w add}
property {-circuit2 sky130_fd_pr__nfet_01v8} parallel {l critical} {w add}
property {-circuit1 sky130_fd_pr__pfet_01v8_hvt} parallel {l critical} {w add}
property {-circuit2 sky130_fd_pr__pfet_01v8_hvt} parallel {l critical} {w add}
property {-circuit1 sky130_fd_pr__nfet_01v8} tolerance {w 1e-4} {l 1e-4}
property {-circuit2 sky130_fd_pr__nfet_01v8} tolerance {w 1e-4} {l 1e-4}
property {-circuit1 sky130_fd_pr__pfet_01v8_hvt} tolerance {w 1e-4} {l 1e-4}
property {-circuit2 sky130_fd_pr__pfet_01v8_hvt} tolerance {w 1e-4} {l 1e-4}
property {-circuit1 sky130_fd_pr__nfet_01v8} delete ad as pd ps
property {-circuit1 sky130_fd_pr__pfet_01v8_hvt} delete ad as pd ps
