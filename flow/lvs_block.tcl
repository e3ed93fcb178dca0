# ======================================================================
# lvs_block.tcl   Layout netlists of the routed block and its cells
# ======================================================================

crashbackups stop
drc off

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

# Every label of the cell becomes a port. Labels of one name share one
# port, and the ports are numbered in the order of their names.
proc label_ports {cell} {
    load $cell
    select top cell
    port makeall
    port renumber
    select clear
    if {[port first] in {"" -1}} {
        error "$cell has no label, so its subcircuit would have no port"
    }
}

proc extract_netlist {cell folder netlist} {
    load $cell
    select top cell
    file mkdir $folder
    extract path $folder

    # Parasitics are left out of an LVS netlist, so they are not
    # extracted. With them the block takes about ten times as long.
    extract no all
    extract all

    # A label on two unconnected nodes would join them by name in the
    # netlist and hide an open, so every extraction warning stops here but
    # one. A device whose source and drain are one net (the decap's) is
    # reported as missing a terminal and joined to that net, which netgen
    # then compares with the schematic's device.
    set saved [file join $folder feedback.txt]
    file delete -force $saved
    feedback save $saved
    set tied 0
    if {[file exists $saved]} {
        set stream [open $saved]
        set text [read $stream]
        close $stream
        foreach {all message} [regexp -all -inline {feedback add "((?:[^"\\]|\\.)*)"} $text] {
            set message [regsub -all {\s+} [string map {\\\" \"} $message] " "]
            if {![regexp {^device missing 1 terminal; connecting remainder to node \S+$} $message]} {
                error "extraction of $cell warns: $message"
            }
            incr tied
        }
    }
    if {$tied != [feedback count]} {
        error "extraction of $cell gave [feedback count] warnings, of which $tied could be read"
    }
    if {$tied > 0} {
        puts "lvs_block: $cell has $tied devices with source and drain on one net"
    }
    feedback clear

    # ext2spice reads the .ext files from the working folder only.
    set netlist [file normalize $netlist]
    set partial $netlist.partial
    file mkdir [file dirname $netlist]
    file delete -force $netlist $partial
    set here [pwd]
    cd $folder
    ext2spice lvs
    ext2spice -o $partial
    cd $here
    if {![file exists $partial]} {
        error "ext2spice wrote no $partial"
    }
    file rename -force $partial $netlist
}

proc subckt_lines {netlist} {
    set stream [open $netlist]
    set text [read $stream]
    close $stream
    regsub -all {\n\+} $text " " text
    return [lsearch -all -inline -regexp [split $text "\n"] {^\.subckt\s}]
}

# A Tcl error outside this catch would leave Magic at its prompt, so
# every failure ends here with a non-zero exit status.
if {[catch {
    set arguments [lrange $argv [expr {[lsearch -exact $argv [info script]] + 1}] end]
    set top       chelvo_block
    set gds       [setting BLOCK_GDS build/block/final.gds]
    set lvs_dir   [setting LVS_DIR build/lvs]

    if {[tech name] ne "sky130A"} {
        error "the sky130A tech is not loaded (run with -rcfile \$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc)"
    }
    if {[llength $arguments] > 1} {
        error "usage: magic -dnull -noconsole -rcfile RC lvs_block.tcl \[CELL\]"
    }
    if {![file readable $gds]} {
        error "cannot read $gds"
    }

    # The routed vias are cells of their own in the streamed GDS.
    # Read flat, they join the straps and rails inside the block, so
    # a supply label never lies on a node that only a via connects.
    gds flatglob VIA_*
    gds read $gds
    if {[cellname list exists $top] eq 0} {
        error "$gds holds no cell $top"
    }
    set placed [lsort [cellname list children $top]]

    if {[llength $arguments] == 1} {

        # ==============================================================
        # One cell as placed in the block
        # ==============================================================

        set cell    [lindex $arguments 0]
        set netlist [file join $lvs_dir alone $cell.spice]
        if {$cell ni $placed} {
            error "$gds places no $cell in $top"
        }
        label_ports $cell
        extract_netlist $cell [file join $lvs_dir ext $cell] $netlist

        # Magic writes a cell without devices as an empty subcircuit only
        # while the cell has ports, so the line is checked here.
        if {[llength [lsearch -all -regexp [subckt_lines $netlist] "^\\.subckt\\s+$cell\\s"]] != 1} {
            error "$netlist does not hold one subcircuit $cell with ports"
        }

    } else {

        # ==============================================================
        # Block
        # ==============================================================

        set netlist [file join $lvs_dir $top.spice]
        foreach cell $placed {
            if {![string match chelvo_sc__* $cell]} {
                error "$gds places $cell, which is neither a library cell nor a via"
            }
            label_ports $cell
        }
        label_ports $top

        extract_netlist $top [file join $lvs_dir ext $top] $netlist
        if {[llength [lsearch -all -regexp [subckt_lines $netlist] "^\\.subckt\\s+$top\\s"]] != 1} {
            error "$netlist does not hold one subcircuit $top with ports"
        }
    }
} problem]} {
    puts stderr "lvs_block: $problem"
    exit 1
}
quit -noprompt
