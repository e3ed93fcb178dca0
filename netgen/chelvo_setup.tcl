# ======================================================================
# chelvo_setup.tcl   Netgen setup for device-level LVS of chelvo_sc
# ======================================================================

# Netgen merges parallel instances of any class unless told otherwise,
# and three decaps in parallel then compare equal to two. Only the
# classes below may merge.
property parallel none

set fets   {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt}
set unused {ad as pd ps}

# Relative to the mean of the two values. 1e-4 still shows one 5 nm grid
# step on a 50 um device and lies far above the rounding of summed fingers.
set tolerance 1e-4

foreach circuit {-circuit1 -circuit2} {
    set classes [cells list -all $circuit]
    foreach fet $fets {
        if {[lsearch -exact $classes $fet] < 0} {
            continue
        }
        set class [list $circuit $fet]

        # Drain and source
        permute $class 1 3

        # Fingers of equal length as one device of their summed width
        property $class parallel enable
        property $class parallel {l critical} {w add}

        property $class tolerance [list w $tolerance] [list l $tolerance]

        # Junction areas and perimeters that ext2spice writes
        set keys [lmap entry [property $class] {lindex $entry 0}]
        foreach key $unused {
            if {$key in $keys} {
                property $class delete $key
            }
        }
    }
}
