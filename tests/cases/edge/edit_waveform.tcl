#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# edit_waveform.tcl   Liberty copies with one driver waveform row moved
# ------------------------------------------------------------------------

# The row of EDGE at SLEW takes the shape of the row of FROM_EDGE at
# FROM_SLEW, drawn at SLEW, or with "tail FACTOR" its time from 80 % to
# 99 % of the swing times FACTOR, every later point moved with the 99 %
# point. An edit that replaces no row is an error.

proc usage {} {
    puts stderr "usage: tclsh edit_waveform.tcl INPUT OUTPUT EDGE SLEW FROM_EDGE FROM_SLEW"
    puts stderr "       tclsh edit_waveform.tcl INPUT OUTPUT EDGE SLEW tail FACTOR"
    exit 2
}

proc stop {message} {
    puts stderr "edit_waveform: $message"
    exit 1
}

proc numbers {text} {
    return [lmap word [split $text ,] {string trim $word}]
}

# Index of a slew among the words of index_1
proc slew_index {slews slew edge} {
    for {set k 0} {$k < [llength $slews]} {incr k} {
        if {abs([lindex $slews $k] - $slew) <= 1e-6 * $slew} {
            return $k
        }
    }
    stop "eg_edge_$edge has no row at $slew ns"
}

if {$argc != 6} {
    usage
}
lassign $argv input output edge slew from_edge from_slew
set stretch [expr {$from_edge eq "tail"}]
if {$stretch} {
    set from_edge $edge
    set factor $from_slew
    set from_slew $slew
}
foreach word [list $edge $from_edge] {
    if {$word ni {rise fall}} {
        usage
    }
}
if {![string is double -strict $slew] || ![string is double -strict $from_slew]} {
    usage
}

set handle [open $input]
set text [read $handle]
close $handle

# Waveform groups: name -> {slews rows span of each row}
set waveforms [dict create]
foreach span [regexp -all -inline -indices {normalized_driver_waveform\s*\([^)]*\)\s*\{[^\}]*\}} $text] {
    lassign $span first last
    set group [string range $text $first $last]
    if {![regexp {driver_waveform_name\s*:\s*"([^"]*)"} $group -> name]} {
        continue
    }
    if {![regexp {index_1\s*\(\s*"([^"]*)"\s*\)} $group -> slews]} {
        stop "$input: $name has no index_1"
    }
    if {![regexp -indices {values\s*\(([^;]*)\)\s*;} $group -> inner]} {
        stop "$input: $name has no values"
    }
    set rows {}
    set spans {}
    foreach row_span [regexp -all -inline -indices {"[^"]*"} [string range $group {*}$inner]] {
        lassign $row_span row_first row_last
        set offset [expr {$first + [lindex $inner 0]}]
        lappend spans [list [expr {$offset + $row_first}] [expr {$offset + $row_last}]]
        lappend rows [numbers [string range $group \
            [expr {[lindex $inner 0] + $row_first + 1}] [expr {[lindex $inner 0] + $row_last - 1}]]]
    }
    if {![regexp {index_2\s*\(\s*"([^"]*)"\s*\)} $group -> shares]} {
        stop "$input: $name has no index_2"
    }
    dict set waveforms $name [dict create slews [numbers $slews] shares [numbers $shares] \
        rows $rows spans $spans]
}

foreach name [list eg_edge_$edge eg_edge_$from_edge] {
    if {![dict exists $waveforms $name]} {
        stop "$input holds no normalized_driver_waveform $name"
    }
}
set target [dict get $waveforms eg_edge_$edge]
set source [dict get $waveforms eg_edge_$from_edge]
set target_index [slew_index [dict get $target slews] $slew $edge]
set source_index [slew_index [dict get $source slews] $from_slew $from_edge]
set times [lindex [dict get $source rows] $source_index]
if {$stretch} {
    set shares [dict get $source shares]
    set high [lsearch -real $shares 0.8]
    set end [lsearch -real $shares 0.99]
    if {$high < 0 || $end < 0} {
        stop "eg_edge_$edge holds no share 0.8 or 0.99"
    }
    set shift [expr {($factor - 1.0) * ([lindex $times $end] - [lindex $times $high])}]
    set index 0
    set times [lmap time $times {
        set moved [expr {$index >= $end ? $time + $shift : $time}]
        incr index
        set moved
    }]
}
set row "\"[join [lmap time $times {format %.6g [expr {$time / $from_slew * $slew}]}] {, }]\""
set span [lindex [dict get $target spans] $target_index]
if {[string range $text {*}$span] eq $row} {
    stop "the row of eg_edge_$edge at $slew ns already holds that shape"
}
set text [string replace $text {*}$span $row]

set handle [open $output w]
puts -nonewline $handle $text
close $handle
if {$stretch} {
    puts "edit_waveform: 1 row replaced, eg_edge_$edge at $slew ns with its tail times $factor"
} else {
    puts "edit_waveform: 1 row replaced, eg_edge_$edge at $slew ns by eg_edge_$from_edge at $from_slew ns"
}
