# ======================================================================
# netgen_block.tcl   Device-level LVS of chelvo_block with netgen
# ======================================================================

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

# netgen -batch exits with status 0 after a Tcl error, so every failure
# to run the comparison ends here with status 1. A mismatch is no failure
# of this script, because the audit reads the verdict from the reports.
if {[catch {
    set top        chelvo_block
    set layout     [setting LVS_LAYOUT     build/lvs/chelvo_block.spice]
    set source     [setting LVS_SOURCE     build/block/final.v]
    set setup      [setting LVS_SETUP      netgen/chelvo_setup.tcl]
    set report     [setting LVS_REPORT     build/lvs/chelvo_block.out]
    set schematics [setting LVS_SCHEMATICS ""]
    set empty      [setting LVS_EMPTY      ""]
    set json       [file rootname $report].json

    if {![llength $schematics]} {
        error "LVS_SCHEMATICS names no schematic"
    }
    if {![llength $empty]} {
        error "LVS_EMPTY names no cell that the library declares empty"
    }
    foreach path [list $layout $source $setup {*}$schematics] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }
    file mkdir [file dirname $report]
    file delete -force $report $json

    # ==================================================================
    # Netlists
    # ==================================================================

    set layout_file [readnet spice $layout]
    set source_file [readnet verilog $source]
    foreach path $schematics {
        readnet spice $path $source_file
    }
    foreach {path file} [list $layout $layout_file $source $source_file] {
        if {$top ni [cells list $file]} {
            error "$path holds no $top"
        }
    }

    # ==================================================================
    # Comparison
    # ==================================================================

    # Library cells with devices must match one for one. Netgen would
    # otherwise flatten a cell whose instance counts differ and merge the
    # devices of all its instances, so a missing decap would show only as
    # a width error. Magic writes no cell that the library declares
    # empty, and netgen flattens those away on the source side.
    set kept {}
    foreach cell [lsort -unique [concat [cells list $layout_file] [cells list $source_file]]] {
        if {[string match chelvo_sc__* $cell] && $cell ni $empty} {
            lappend kept $cell
        }
    }

    lvs [list $layout_file $top] [list $source_file $top] $setup $report -json "-noflatten=$kept"

    # lvs returns without an error when it cannot find a cell.
    foreach path [list $report $json] {
        if {![file exists $path]} {
            error "netgen wrote no $path"
        }
    }
    set stream [open $report]
    set text [read $stream]
    close $stream
    set start [string last "\nFinal result:" $text]
    if {$start < 0 || ![regexp {^\nFinal result: ([^\n]+)} [string range $text $start end] -> verdict]} {
        error "$report holds no final result"
    }
    set final [string range $text $start end]
    foreach line {"Top level cell failed pin matching." "Property errors were found."} {
        if {[string first "\n$line\n" $final] > 0} {
            append verdict " $line"
        }
    }
    foreach {heading label} {"cells had property errors" "Property errors in" "subcells failed to match" "Failed to match"} {
        if {[regexp "The following $heading:\n((?: \[^\n\]+\n)+)" $final -> cells]} {
            set cells [regexp -all -inline {\S+} [string map {\\\" ""} $cells]]
            append verdict " $label [join $cells {, }]."
        }
    }
    puts "netgen_block: $verdict"
} problem]} {
    puts stderr "netgen_block: $problem"
    exit 1
}
exit 0
