# ------------------------------------------------------------------------
# sta.tcl   worst path of each sub-block of eg_arith8
# ------------------------------------------------------------------------

# sta passes no arguments to its script, so the Makefile gives the run
# in EG_STA_* variables of the environment.

proc say {args} {
    puts "block_timing: [join $args]"
}

proc stop {message} {
    say error $message
    exit 1
}

foreach name {EG_STA_CORNER EG_STA_LIB EG_STA_NETLIST EG_STA_SPEF EG_STA_REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        stop "$name is not set"
    }
}
set corner  $::env(EG_STA_CORNER)
set liberty $::env(EG_STA_LIB)
set netlist $::env(EG_STA_NETLIST)
set spef    $::env(EG_STA_SPEF)
set report  $::env(EG_STA_REPORT)
foreach path [list $liberty $netlist $spef] {
    if {![file readable $path]} {
        stop "cannot read $path"
    }
}

# ------------------------------------------------------------------------
# Input slew and output load
# ------------------------------------------------------------------------

# The middle slew and the middle load of the Liberty file's tables, so
# that every port sees the conditions of the datasheet's figures
proc middle_index {text key} {
    if {![regexp "$key \\(\"(\[^\"\]*)\"\\)" $text -> values]} {
        stop "the Liberty file has no $key"
    }
    set values [split [string map {" " ""} $values] ,]
    foreach value $values {
        if {![string is double -strict $value]} {
            stop "the Liberty file's $key holds '$value'"
        }
    }
    return [lindex $values [expr {[llength $values] / 2}]]
}

set handle [open $liberty]
set text [read $handle]
close $handle
set slew [middle_index $text index_1]
set load [middle_index $text index_2]

# ------------------------------------------------------------------------
# Design and parasitics
# ------------------------------------------------------------------------

read_liberty $liberty
read_verilog $netlist
link_design eg_arith8
read_spef $spef

# No clock is defined, so every path is unconstrained and OpenSTA ranks
# paths by arrival. A virtual clock of a long period ranked them by a
# slack near the period, which OpenSTA compares to a millionth of its
# size, and put a shorter path first at tt.
set_input_transition $slew [all_inputs]
set_load $load [all_outputs]

# ------------------------------------------------------------------------
# Worst path of each sub-block
# ------------------------------------------------------------------------

set channel [open $report w]
puts $channel "# eg_arith8 at $corner, written by block/sta.tcl (make block-timing)"
puts $channel "# input slew $slew ns, output load $load pF, parasitics $spef"
puts $channel ""
foreach {block ports} {
    incrementer {inc_*}
    adder       {add_*}
    encoder     {enc_*}
} {
    set ends [find_timing_paths -unconstrained -from [get_ports $ports] -to [get_ports $ports] \
        -path_delay max -group_path_count 1 -endpoint_path_count 1]
    if {[llength $ends] != 1} {
        stop "$block has [llength $ends] worst paths instead of one"
    }
    set end [lindex $ends 0]
    set points [get_property $end points]
    set delay [get_property [lindex $points end] arrival]
    if {![string is double -strict $delay] || $delay <= 0} {
        stop "$block has the path delay '$delay'"
    }
    set from [get_full_name [get_property $end startpoint]]
    set to   [get_full_name [get_property $end endpoint]]
    set cells 0
    foreach point $points {
        set pin [get_property $point pin]
        if {[get_property $pin direction] eq "output" && ![get_property $pin is_port]} {
            incr cells
        }
    }
    set line [format "%s %s from %s to %s: %.1f ns through %d cells, %.1f kHz" \
        $corner $block $from $to $delay $cells [expr {1e6 / $delay}]]
    say $line
    puts $channel $line
}

close $channel

# ------------------------------------------------------------------------
# Annotation and full paths
# ------------------------------------------------------------------------

# A driver without parasitics would be timed on its pin loads alone. The
# supply ports and an output left open, such as the COUT of the adder's
# top slice, drive no signal net and have none.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
if {![regexp {Found (\d+) unannotated drivers\.\n(.*?)Found \d+ partially} $annotation -> count names]} {
    stop "report_parasitic_annotation gave no list of unannotated drivers"
}
set listed [lsearch -all -inline -not -exact [lmap line [split $names \n] {string trim $line}] ""]
if {[llength $listed] != $count} {
    stop "report_parasitic_annotation counts $count unannotated drivers but lists [llength $listed]"
}
set open_pins {}
foreach pin [get_pins -of_objects [get_cells *]] {
    if {[get_nets -quiet -of_objects $pin] in {"" NULL}} {
        lappend open_pins [string map {\\ ""} [get_full_name $pin]]
    }
}
set missing {}
foreach name $listed {
    if {$name ni {VPWR VGND} && [string map {\\ ""} $name] ni $open_pins} {
        lappend missing $name
    }
}
if {[llength $missing]} {
    stop "[llength $missing] drivers of signal nets have no parasitics from $spef: [join $missing {, }]"
}
say "$corner: every driver of a signal net has parasitics"

foreach ports {inc_* add_* enc_*} {
    report_checks -unconstrained -from [get_ports $ports] -to [get_ports $ports] -path_delay max \
        -fields {slew cap input_pins} -digits 2 >> $report
}
