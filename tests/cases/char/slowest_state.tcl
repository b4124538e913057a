# ------------------------------------------------------------------------
# slowest_state.tcl   side state that a selection log gives as slowest
# ------------------------------------------------------------------------

# tclsh slowest_state.tcl LOG COLUMN STATES: prints the state whose
# delay in COLUMN (0 for the first edge, 4 for the second) is greatest
lassign $argv log column states
set handle [open $log]
set best ""
foreach line [split [read $handle] \n] {
    if {[lindex $line 0] ne "point"} {
        continue
    }
    set delay [lindex $line [expr {2 + $column}]]
    if {$best eq "" || $delay > [lindex $best 1]} {
        set best [list [lindex $line 1] $delay]
    }
}
close $handle
if {$best eq ""} {
    puts "slowest_state: no point in $log"
    exit 1
}
puts [lindex $states [lindex $best 0]]
