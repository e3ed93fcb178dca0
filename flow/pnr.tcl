# ======================================================================
# pnr.tcl   Place and route of chelvo_block with OpenROAD
# ======================================================================

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

set block_dir  [setting BLOCK_DIR build/block]
set netlist    [setting NETLIST   $block_dir/chelvo_block.v]
set tech_lef   [setting TECH_LEF  $block_dir/chelvo_tech.lef]
set lef_dir    [setting LEF_DIR   build/lef]
set liberty    [setting LIBERTY   build/lib/chelvo_sc__tt_025C_1v80.lib]

set top         chelvo_block
set site_name   unit
set utilisation 0.50
set tap_cell    chelvo_sc__tap_1
set decap_cell  chelvo_sc__decap_4
set fill_cell   chelvo_sc__fill_1
set seed        42

# Fewer decaps than this in the block stop the run
set decap_least 4

# Core margins, in whole sites across and whole rows up
set margin_sites 14
set margin_rows  2

# Pin tracks of the row template
set track_offset 0.185
set track_pitch  0.37

set rail_width    0.48
set strap_width   1.60
set signal_layers met1-met4

# Every message of the run is kept, so that a warning that OpenROAD only
# prints (ODB-0176, a pin dropped from a cell LEF) can stop the run.
set messages ""
utl::teeStringBegin

proc check_messages {} {
    append ::messages [utl::teeStringEnd]
    utl::teeStringBegin
    if {[regexp {ODB-0176} $::messages]} {
        error "the log holds ODB-0176, so OpenROAD dropped a pin of a cell LEF"
    }
}

proc fail {message} {
    utl::teeStringEnd
    puts stderr "pnr: $message"
    exit 1
}

proc um {dbu} {
    return [ord::dbu_to_microns $dbu]
}

proc on_grid {dbu} {
    set grid [[ord::get_db_tech] getManufacturingGrid]
    return [expr {$dbu - $dbu % $grid}]
}

if {[catch {

    # ==================================================================
    # Inputs
    # ==================================================================

    set site_lef  $lef_dir/chelvo_sc__site.lef
    set cell_lefs [lsearch -all -inline -not -exact [lsort [glob -nocomplain $lef_dir/chelvo_sc__*.lef]] $site_lef]
    foreach path [list $tech_lef $site_lef $liberty $netlist] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }
    if {![llength $cell_lefs]} {
        error "$lef_dir holds no cell LEF"
    }

    expr {srand($seed)}
    grt::set_seed $seed

    read_lef $tech_lef
    read_lef $site_lef
    foreach path $cell_lefs {
        read_lef $path
    }
    read_liberty $liberty
    read_verilog $netlist
    link_design $top

    # The body pins of every cell LEF must keep their well shapes.
    check_messages
    set db [ord::get_db]
    foreach lib [$db getLibs] {
        foreach master [$lib getMasters] {
            foreach mterm [$master getMTerms] {
                if {[$mterm getName] ni {VPB VNB}} {
                    continue
                }
                set shapes 0
                foreach mpin [$mterm getMPins] {
                    incr shapes [llength [$mpin getGeometry]]
                }
                if {$shapes == 0} {
                    error "[$master getName] [$mterm getName] has no shape; the technology LEF lacks its well layer"
                }
            }
        }
    }

    # ==================================================================
    # Floorplan
    # ==================================================================

    set block [ord::get_db_block]
    set site  ""
    foreach lib [$db getLibs] {
        if {[set found [$lib findSite $site_name]] ne "NULL"} {
            set site $found
            break
        }
    }
    if {$site eq ""} {
        error "no LEF defines site $site_name"
    }
    set site_width [$site getWidth]
    set row_height [$site getHeight]

    set cell_area 0.0
    foreach inst [$block getInsts] {
        set master [$inst getMaster]
        set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight]}]
    }
    set netlist_instances [llength [$block getInsts]]
    if {$netlist_instances == 0} {
        error "$top has no instance"
    }

    # The core is near square, a whole number of rows and sites, at the
    # utilisation or less than one site column below it, and starts on a
    # whole site and row.
    set target     [expr {$cell_area / $utilisation}]
    set core_rows  [expr {max(1, int(round(sqrt($target) / $row_height)))}]
    set core_sites [expr {int(ceil($target / ($core_rows * $row_height) / $site_width))}]
    set core_lx    [expr {$margin_sites * $site_width}]
    set core_ly    [expr {$margin_rows * $row_height}]
    set core_ux    [expr {$core_lx + $core_sites * $site_width}]
    set core_uy    [expr {$core_ly + $core_rows * $row_height}]
    set die_ux     [expr {$core_ux + $core_lx}]
    set die_uy     [expr {$core_uy + $core_ly}]

    initialize_floorplan -site $site_name \
        -die_area  [list 0 0 [um $die_ux] [um $die_uy]] \
        -core_area [list [um $core_lx] [um $core_ly] [um $core_ux] [um $core_uy]]

    set rows [$block getRows]
    if {[llength $rows] != $core_rows} {
        error "floorplan made [llength $rows] rows where the core holds $core_rows"
    }
    foreach row $rows {
        if {[$row getSiteCount] != $core_sites} {
            error "row [$row getName] holds [$row getSiteCount] sites where the core holds $core_sites"
        }
    }

    # ==================================================================
    # Tracks
    # ==================================================================

    # met1 runs on the pin tracks of the row template, li1 and met2 on the
    # site centres, so that vias land on pin and track crossings.
    set half_site [um [expr {$site_width / 2}]]
    foreach layer {li1 met1 met2} {
        make_tracks $layer -x_offset $half_site -x_pitch [um $site_width] \
            -y_offset $track_offset -y_pitch $track_pitch
    }
    foreach layer {met3 met4 met5} {
        set pitch  [[[ord::get_db_tech] findLayer $layer] getPitch]
        set offset [um [on_grid [expr {$pitch / 2}]]]
        make_tracks $layer -x_offset $offset -x_pitch [um $pitch] -y_offset $offset -y_pitch [um $pitch]
    }

    # ==================================================================
    # Taps and supplies
    # ==================================================================

    tapcell -distance 14 -tapcell_master $tap_cell

    add_global_connection -net VPWR -inst_pattern .* -pin_pattern {^VPWR$} -power
    add_global_connection -net VPWR -inst_pattern .* -pin_pattern {^VPB$}
    add_global_connection -net VGND -inst_pattern .* -pin_pattern {^VGND$} -ground
    add_global_connection -net VGND -inst_pattern .* -pin_pattern {^VNB$}
    global_connect

    # Two straps of each net cross the core both ways, a quarter pitch in.
    set core_width  [expr {$core_ux - $core_lx}]
    set core_height [expr {$core_uy - $core_ly}]
    set pitch_met4  [[[ord::get_db_tech] findLayer met4] getPitch]
    set strap_x     [expr {max(1, $core_width / 2 / $pitch_met4) * $pitch_met4}]
    set strap_y     [expr {max(1, $core_height / 2 / $row_height) * $row_height}]

    set_voltage_domain -name CORE -power VPWR -ground VGND
    define_pdn_grid -name core -voltage_domains CORE -pins {met5}
    add_pdn_stripe -grid core -layer met1 -width $rail_width -followpins
    add_pdn_stripe -grid core -layer met4 -width $strap_width \
        -pitch [um $strap_x] -offset [um [on_grid [expr {$strap_x / 4}]]]
    add_pdn_stripe -grid core -layer met5 -width $strap_width \
        -pitch [um $strap_y] -offset [um [on_grid [expr {$strap_y / 4}]]]
    add_pdn_connect -grid core -layers {met1 met4}
    add_pdn_connect -grid core -layers {met4 met5}
    pdngen

    # ==================================================================
    # Placement
    # ==================================================================

    global_placement -skip_io
    place_pins -hor_layers met3 -ver_layers met2
    global_placement
    detailed_placement
    check_placement -verbose

    # Decaps ahead of fill
    filler_placement [list $decap_cell $fill_cell]
    global_connect
    check_placement -verbose

    set placed [dict create $tap_cell 0 $decap_cell 0 $fill_cell 0]
    foreach inst [$block getInsts] {
        set master [[$inst getMaster] getName]
        if {[dict exists $placed $master]} {
            dict incr placed $master
        }
    }
    puts [format "pnr: %d %s, %d %s and %d %s placed" \
        [dict get $placed $decap_cell] $decap_cell [dict get $placed $fill_cell] $fill_cell \
        [dict get $placed $tap_cell] $tap_cell]
    if {[dict get $placed $decap_cell] < $decap_least} {
        error "[dict get $placed $decap_cell] $decap_cell placed, fewer than $decap_least"
    }

    set unplaced {}
    foreach inst [$block getInsts] {
        if {![$inst isPlaced]} {
            lappend unplaced [$inst getName]
        }
    }
    if {[llength $unplaced]} {
        error "[llength $unplaced] instances are not placed: [lrange $unplaced 0 9]"
    }

    # ==================================================================
    # Routing
    # ==================================================================

    set_routing_layers -signal $signal_layers
    global_route
    detailed_route -or_seed $seed -output_drc $block_dir/route_drc.rpt -verbose 1

    set violations [detailed_route_num_drvs]
    if {$violations != 0} {
        error "detailed routing left $violations violations (see $block_dir/route_drc.rpt)"
    }
    if {![design_is_routed]} {
        error "some nets are not routed"
    }

    # The cell LEFs carry gate and diffusion areas, so the ratios are real
    set antennas [check_antennas]
    if {$antennas != 0} {
        error "check_antennas found $antennas nets over the antenna ratio"
    }
    check_messages

    # ==================================================================
    # Results
    # ==================================================================

    write_db $block_dir/final.odb
    write_def $block_dir/final.def
    write_verilog -include_pwr_gnd $block_dir/final.v

    set instances [llength [$block getInsts]]
    set core_area [expr {[um $core_width] * [um $core_height]}]
    puts [format "pnr: %d instances (%d in the netlist), core %.2f um by %.2f um (%.1f um2), utilisation %.1f %%" \
        $instances $netlist_instances [um $core_width] [um $core_height] $core_area \
        [expr {100.0 * $cell_area / double($core_width) / $core_height}]]

} problem]} {
    fail $problem
}
utl::teeStringEnd
