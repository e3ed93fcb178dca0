# ======================================================================
# write_mag.tcl   Magic view of one chelvo_sc cell from its GDS
# ======================================================================

crashbackups stop
drc off

proc folder {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

proc subckt_pins {netlist cell} {
    set stream [open $netlist]
    set text [read $stream]
    close $stream
    regsub -all {\n\+} $text " " text
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            return [lsearch -all -inline -not [lrange $words 2 end] *=*]
        }
    }
    error "$netlist holds no subcircuit $cell"
}

# A Tcl error outside this catch would leave Magic at its prompt, so
# every failure ends here with a non-zero exit status.
if {[catch {
    set cell    [lindex $argv end]
    set gds     [file join [folder GDS_DIR build/gds] $cell.gds]
    set netlist [file join [folder SPICE_DIR schematics] $cell.spice]
    set mag     [file join [folder MAG_DIR build/mag] $cell.mag]

    if {[tech name] ne "sky130A"} {
        error "the sky130A tech is not loaded (run with -rcfile \$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc)"
    }
    foreach path [list $gds $netlist] {
        if {![file readable $path]} {
            error "cannot read $path (usage: magic -dnull -noconsole -rcfile RC write_mag.tcl CELL)"
        }
    }

    # ==================================================================
    # GDS
    # ==================================================================

    # A read-only cell would keep pointers into the GDS and stream that
    # GDS back out on writing, whatever was edited since.
    gds readonly false

    # Magic derives nsdm, psdm and hvtp from its own rules when it writes
    # GDS. The drawn ones are kept as mask hints so that they come back.
    gds maskhints yes

    gds read $gds
    if {[cellname list exists $cell] eq 0} {
        error "$gds holds no cell $cell"
    }
    load $cell

    # ==================================================================
    # Ports
    # ==================================================================

    # The cells carry text labels (68/5, 64/5, 64/59) and no pin shapes,
    # so Magic reads plain labels. readspice turns them into ports
    # numbered in the order of the schematic.
    readspice $netlist

    set pins [subckt_pins $netlist $cell]
    set index 1
    foreach pin $pins {
        if {[port $pin index -quiet] ne $index} {
            error "pin $pin of $netlist has no label in $gds"
        }
        incr index
    }
    if {[port last] != [llength $pins]} {
        error "$gds has ports that $netlist does not list"
    }

    # ==================================================================
    # Save
    # ==================================================================

    file mkdir [file dirname $mag]
    file delete -force $mag
    save [file rootname $mag]
    if {![file exists $mag]} {
        error "$mag was not written"
    }
} problem]} {
    puts stderr "write_mag: $problem"
    exit 1
}
quit -noprompt
