# ======================================================================
# lvs_setup.tcl   netgen setup of the audit cases, two MOS classes
# ======================================================================

permute default
property default
property parallel none

foreach model {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt} {
    foreach circuit {-circuit1 -circuit2} {
        permute "$circuit $model" 1 3
        property "$circuit $model" parallel enable
        property "$circuit $model" delete as ad ps pd
    }
}
