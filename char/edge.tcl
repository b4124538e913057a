#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# edge.tcl   input edge shapes from an eg_inv_1 fanout-of-four chain
# ------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join [file dirname [file normalize [info script]]] pool.tcl]

proc usage {} {
    puts stderr "usage: tclsh char/edge.tcl OUTPUT \[--corner CORNER\]..."
    exit 2
}

set cell    $char::driver
set stages  5
set fanout  4

# The third stage's input is the edge that the library takes
set measured n2

# ------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------

# Stage k drives stage k + 1 and fanout - 1 loads, and the last stage
# drives fanout loads. The first stage takes a straight ramp at the
# middle slew of the corner.
proc chain_deck {corner} {
    set info [char::corner_info $corner]
    set netlist [char::read_netlist [file join $char::root build extracted $::cell.spice] $::cell]
    set slew [lindex [dict get $info slews] 2]
    set load [lindex [dict get $info loads] 2]
    set caps [dict get $netlist caps]
    set own [expr {[dict exists $caps Y] ? [dict get $caps Y] : 0.0}]

    # The window is the characteriser's for one stage, 20 stage delays long
    set ramp [expr {$slew * 1e-9 / 0.6}]
    set window [expr {$char::settle * ($load * 1e-12 + $own) * [dict get $info vdd]
                      / [char::weakest_current $netlist $corner] + $ramp}]
    set lead $ramp
    set second [expr {$lead + $window}]
    set stop [expr {$second + $window}]
    set step [expr {$slew * 1e-9 / 400.0}]

    set lines [char::header "$::cell fanout-of-four chain at $corner" $::cell $corner]
    lappend lines ".option method=gear"
    lappend lines [format "Vin n0 0 pwl(0 0 %.6g 0 %.6g {vdd} %.6g {vdd} %.6g 0)" \
        $lead [expr {$lead + $ramp}] $second [expr {$second + $ramp}]]
    for {set stage 1} {$stage <= $::stages} {incr stage} {
        set input n[expr {$stage - 1}]
        lappend lines [char::driver_line X$stage $input n$stage $netlist]
        set loads [expr {$stage == $::stages ? $::fanout : $::fanout - 1}]
        for {set k 1} {$k <= $loads} {incr k} {
            lappend lines [char::driver_line X${stage}_load$k n$stage load${stage}_$k $netlist]
        }
    }

    # The measured node rises on the first input edge and falls on the second
    lappend lines ".control"
    lappend lines [format "tran %.4g %.6g 0 %.4g" $step $stop $step]
    foreach {edge direction start} [list rise rise $lead fall fall $second] {
        set names {}
        set index 0
        foreach level $char::edge_levels {
            set value [expr {$edge eq "rise" ? $level : 1.0 - $level}]
            lappend lines [format "meas tran %s%d when v(%s)=%.6g %s=1 td=%.6g" \
                $edge $index $::measured [expr {$value * [dict get $info vdd]}] $direction $start]
            lappend names "\$&$edge$index"
            incr index
        }
        lappend lines "echo \"edge $edge [join $names]\""
    }
    lappend lines "wrdata chain.txt v($::measured)"
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

proc chain_done {corner folder} {
    set count [llength $char::edge_levels]
    set found [char::results [file join $folder ngspice.log] edge {rise fall} $count]
    foreach edge {rise fall} {
        dict set ::measured_shapes $corner $edge \
            [char::normalise_edge "$corner $edge edge" [dict get $found $edge]]
    }
}

# ------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------

set arguments [char::corner_arguments $argv]
if {$arguments eq ""} {
    usage
}
lassign $arguments corners words
if {[llength $words] != 1} {
    usage
}
set output [lindex $words 0]
if {$corners eq ""} {
    set corners [dict keys $corners::corners]
}

pool::workers_from_env
set measured_shapes [dict create]
set folder_root [file join $char::root build char edge]
foreach corner $corners {
    set folder [file join $folder_root $corner]
    if {[catch {pool::add $folder [chain_deck $corner] [list chain_done $corner]} message options]} {
        set message [char::reason $message $options]
        dict lappend failures $folder_root $message
    }
}
pool::wait
if {[dict size $failures]} {
    dict for {unit messages} $failures {
        foreach message $messages {
            puts stderr "edge: FAILED: $message"
        }
    }
    exit 1
}

# One shape for every corner and edge if they all agree within tolerance.
# The runs end in any order, so the shapes are named in the corners' order.
set shares $char::edge_shares
set shapes [dict create]
foreach corner $corners {
    foreach edge {rise fall} {
        dict set shapes $corner/$edge [dict get $measured_shapes $corner $edge]
    }
}
if {[catch {char::choose_shapes $shares $shapes $char::shape_tolerance} chosen]} {
    puts stderr "edge: $chosen"
    exit 1
}
lassign $chosen shared difference shapes

set lines [list \
    "# [file tail $output], written by char/edge.tcl (make edges) from an extracted" \
    "# chain of $stages eg_inv_1 at a fanout of $fanout, read at the third stage's input." \
    "# Times are in units of each edge's 20 to 80 % time, counted from share 0." \
    [expr {$shared ? "# Every edge is within the tolerance, so all take their mean shape."
                   : "# The edges differ by more than the tolerance, so each keeps its own shape."}] \
    [list tolerance $char::shape_tolerance] \
    [list difference [format %.4f [lindex $difference 0]] {*}[lrange $difference 1 end]] \
    [list shares {*}$shares]]
foreach corner $corners {
    foreach edge {rise fall} {
        lappend lines [list shape $corner $edge {*}[dict get $shapes $corner/$edge]]
    }
}
file mkdir [file dirname $output]
set handle [open $output.part w]
puts $handle [join $lines \n]
close $handle

# The written file must read back as the characteriser reads it
if {[catch {char::read_shapes $output.part} message]} {
    puts stderr "edge: $message"
    exit 1
}
file rename -force $output.part $output
puts [format "edge: wrote %s, greatest difference %.4f (%s against %s at share %s), tolerance %g" \
    $output {*}$difference $char::shape_tolerance]
