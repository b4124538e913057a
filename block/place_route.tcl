# ------------------------------------------------------------------------
# place_route.tcl   floorplan, placement and routing of eg_arith8
# ------------------------------------------------------------------------

set root     [file dirname [file dirname [file normalize [info script]]]]
set flow     [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
set platform [file join $flow platforms sky130hd]
set out      [file join $root build block]
set lef_dir  [expr {[info exists ::env(EG_LEF_DIR)] ? $::env(EG_LEF_DIR) : [file join $root build lef]}]

set design     eg_arith8
set netlist    [file join $out $design.v]
set liberty    [file join $root lib eg_nearvt_carrycells__tt_025C_0v50.lib]
set tech_lef   [file join $platform lef sky130_fd_sc_hd.tlef]
set kit_lef    [file join $platform lef sky130_fd_sc_hd_merged.lef]
set rcx_rules  [file join $platform rcx_patterns.rules]
set cells      {eg_inv_1 eg_nand3_1 eg_a21oi_1 eg_maj3_1 eg_ha_1 eg_fa_1}
set tap_cell   sky130_fd_sc_hd__tapvpwrvgnd_1
set fill_cells {sky130_fd_sc_hd__fill_8 sky130_fd_sc_hd__fill_4
                sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_1}

set utilisation      35
set core_margin      {5.44 5.44 5.52 5.52}
set place_target     0.55
set tap_distance     14
set strap_width      1.60
set route_iterations 20
set threads          2

proc say {args} {
    puts "place_route: [join $args]"
}

proc fail {message} {
    puts stderr "place_route: FAILED: $message"
    exit 1
}

foreach path [concat [list $netlist $liberty $tech_lef $kit_lef $rcx_rules] \
                  [lmap cell $cells {file join $lef_dir $cell.lef}]] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}
file mkdir $out
set_thread_count $threads

# ------------------------------------------------------------------------
# Technology and cells
# ------------------------------------------------------------------------

# The merged LEF holds every kit cell. Only the tap and fill macros are
# copied out of it, so that no other kit cell can enter the block.
proc kit_subset {source target names} {
    set handle [open $source r]
    set text [read $handle]
    close $handle
    set body ""
    foreach name $names {
        if {![regexp "\nMACRO $name\n.*?\nEND $name\n" $text macro]} {
            fail "$source has no macro $name"
        }
        append body [string trimleft $macro \n] \n
    }
    set handle [open $target w]
    puts $handle "VERSION 5.7 ;\nBUSBITCHARS \"\[\]\" ;\nDIVIDERCHAR \"/\" ;\n"
    puts -nonewline $handle $body
    puts $handle "END LIBRARY"
    close $handle
}

set kit_subset_lef [file join $out kit_tap_fill.lef]
kit_subset $kit_lef $kit_subset_lef [concat [list $tap_cell] $fill_cells]

read_lef $tech_lef
read_lef $kit_subset_lef
foreach cell $cells {
    read_lef [file join $lef_dir $cell.lef]
}
read_liberty $liberty
read_verilog $netlist
link_design $design

set block [ord::get_db_block]
set dbu   [$block getDbUnitsPerMicron]

# ------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------

initialize_floorplan -site unithd -utilization $utilisation -aspect_ratio 1 \
    -core_space $core_margin
source [file join $platform make_tracks.tcl]

tapcell -distance $tap_distance -tapcell_master $tap_cell

# ------------------------------------------------------------------------
# Power grid
# ------------------------------------------------------------------------

add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect

# One met4 strap of each net, half the core apart, carries the block's
# supply pins. The platform's pitch of 27.14 um would leave a net of this
# small core without a strap.
set core        [$block getCoreArea]
set core_width  [expr {[$core dx] / double($dbu)}]
set strap_pitch [expr {0.92 * floor($core_width / 0.92)}]
set strap_start [expr {0.92 * floor($core_width / 4.0 / 0.92)}]

set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name grid -voltage_domains CORE -pins met4
add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid grid -layer met4 -width $strap_width -pitch $strap_pitch \
    -offset $strap_start
add_pdn_connect -grid grid -layers {met1 met4}
pdngen

foreach net {VPWR VGND} {
    if {[llength [[$block findNet $net] getBTerms]] == 0} {
        fail "the power grid gives $net no pin"
    }
}

# ------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------

place_pins -hor_layers met3 -ver_layers met2
global_placement -skip_io -density $place_target
place_pins -hor_layers met3 -ver_layers met2
global_placement -density $place_target
detailed_placement
optimize_mirroring
check_placement -verbose

# ------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------

set ::env(MIN_ROUTING_LAYER)     met1
set ::env(MIN_CLK_ROUTING_LAYER) met3
set ::env(MAX_ROUTING_LAYER)     met5
source [file join $platform fastroute.tcl]
source [file join $platform setRC.tcl]
global_route -congestion_iterations 50 -verbose

# A clean route of this block converges within a few iterations. The cap
# ends a route that cannot converge within minutes. With the default of
# 64 iterations such a route ran for more than half an hour on 2 cores.
set drc_report [file join $out 5_route_drc.rpt]
file delete -force $drc_report
detailed_route -output_drc $drc_report -droute_end_iter $route_iterations -verbose 1

# Kept whether or not the checks below pass, so a failed route can be read
write_db [file join $out 5_route.odb]

# ------------------------------------------------------------------------
# Fill
# ------------------------------------------------------------------------

filler_placement $fill_cells
global_connect
check_placement -verbose

# ------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------

set allowed [concat [list $tap_cell] $fill_cells]
set count   [dict create]
set strange {}
foreach inst [$block getInsts] {
    set master [[$inst getMaster] getName]
    dict incr count $master
    if {![string match eg_* $master] && $master ni $allowed} {
        lappend strange "[$inst getName] ($master)"
    }
}
if {[llength $strange]} {
    fail "instances whose master is neither a library, tap nor fill cell: [join $strange {, }]"
}

if {![file readable $drc_report]} {
    fail "detailed routing wrote no report $drc_report"
}
set handle [open $drc_report r]
set violations [regexp -all -line {^\s*violation type:} [read $handle]]
close $handle
if {$violations > 0} {
    fail "detailed routing left $violations violations, listed in $drc_report"
}

# ------------------------------------------------------------------------
# Parasitics and views
# ------------------------------------------------------------------------

define_process_corner -ext_model_index 0 $rcx_rules
extract_parasitics -ext_model_file $rcx_rules

# The routed netlist leaves out the tap and fill cells, which have no
# Liberty, so that OpenSTA links it with the library alone.
write_db      [file join $out 6_final.odb]
write_def     [file join $out 6_final.def]
write_verilog -remove_cells $allowed [file join $out ${design}_routed.v]
write_spef    [file join $out $design.spef]

# ------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------

set core_area [expr {[$core dx] * [$core dy] / double($dbu * $dbu)}]
set cell_area 0.0
set tap_area  0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set area   [expr {[$master getWidth] * [$master getHeight] / double($dbu * $dbu)}]
    if {[string match eg_* [$master getName]]} {
        set cell_area [expr {$cell_area + $area}]
    } elseif {[$master getName] eq $tap_cell} {
        set tap_area [expr {$tap_area + $area}]
    }
}

say [format "core        %.2f x %.2f um, %.1f um2" \
    [expr {[$core dx] / double($dbu)}] [expr {[$core dy] / double($dbu)}] $core_area]
say [format "utilisation %.1f %% library cells, %.1f %% with taps" \
    [expr {100.0 * $cell_area / $core_area}] \
    [expr {100.0 * ($cell_area + $tap_area) / $core_area}]]
foreach master [lsort [dict keys $count]] {
    say [format "instances   %-32s %4d" $master [dict get $count $master]]
}
say [format "instances   %-32s %4d" total [llength [$block getInsts]]]
say "routing     $violations violations"
