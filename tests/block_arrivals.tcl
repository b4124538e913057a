# ------------------------------------------------------------------------
# block_arrivals.tcl   latest arrival at each output of eg_arith8
# ------------------------------------------------------------------------

# Run by sta with EG_STA_LIB, EG_STA_NETLIST, EG_STA_TIMING (a report of
# block/sta.tcl, whose slew, load and parasitics are reused) and
# EG_STA_REPORT. report_checks gives each output port its own path.

proc stop {message} {
    puts "block_arrivals: error $message"
    exit 1
}

foreach name {EG_STA_LIB EG_STA_NETLIST EG_STA_TIMING EG_STA_REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        stop "$name is not set"
    }
}
foreach name {EG_STA_LIB EG_STA_NETLIST EG_STA_TIMING} {
    if {![file readable $::env($name)]} {
        stop "cannot read $::env($name)"
    }
}

# ------------------------------------------------------------------------
# Settings of the timing report
# ------------------------------------------------------------------------

set handle [open $::env(EG_STA_TIMING)]
set text [read $handle]
close $handle
set pattern {(?n)^# input slew (\S+) ns, output load (\S+) pF, parasitics (.+)$}
if {![regexp $pattern $text -> slew load spef]} {
    stop "$::env(EG_STA_TIMING) gives no input slew, output load and parasitics"
}
foreach value [list $slew $load] {
    if {![string is double -strict $value] || $value <= 0} {
        stop "$::env(EG_STA_TIMING) gives the setting '$value'"
    }
}
if {![file readable $spef]} {
    stop "cannot read $spef"
}

# ------------------------------------------------------------------------
# One path to each output port
# ------------------------------------------------------------------------

if {[catch {
    read_liberty $::env(EG_STA_LIB)
    read_verilog $::env(EG_STA_NETLIST)
    link_design eg_arith8
    read_spef $spef
} message]} {
    stop $message
}
set_input_transition $slew [all_inputs]
set_load $load [all_outputs]

set outputs {}
foreach port [get_ports -filter "direction == output" *] {
    dict set outputs [get_full_name $port] $port
}
if {![dict size $outputs]} {
    stop "eg_arith8 has no output port"
}
set channel [open $::env(EG_STA_REPORT) w]
puts $channel "# latest arrival at each output of eg_arith8, written by tests/block_arrivals.tcl"
puts $channel "# input slew $slew ns, output load $load pF, parasitics $spef"
close $channel
foreach name [lsort [dict keys $outputs]] {
    report_checks -unconstrained -to [dict get $outputs $name] -path_delay max -digits 1 \
        >> $::env(EG_STA_REPORT)
}
puts "block_arrivals: [dict size $outputs] outputs written to $::env(EG_STA_REPORT)"
