#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# table_entry.tcl   one entry of a Liberty delay table
# ------------------------------------------------------------------------

# Rows are input slews and columns loads, both counted from 0. The timing
# group is the one of PIN to OUTPUT without a when.

set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
source [file join $root char liberty_read.tcl]

if {$argc != 7} {
    puts stderr "usage: tclsh table_entry.tcl LIBERTY CELL OUTPUT PIN KIND ROW COLUMN"
    exit 2
}
lassign $argv path cell output pin kind row column

proc only {groups name what} {
    set found [lsearch -all -inline -index 0 $groups $name]
    if {[llength $found] != 1} {
        puts stderr "table_entry: [llength $found] $what groups '$name', not one"
        exit 1
    }
    return [lindex $found 0 1]
}

set library [liberty::read $path]
set cell_body [only [liberty::groups [lindex $library 1] cell] $cell cell]
set pin_body [only [liberty::groups $cell_body pin] $output pin]
set timings {}
foreach timing [liberty::groups $pin_body timing] {
    set body [lindex $timing 1]
    if {[liberty::attribute $body related_pin] eq $pin && [liberty::attribute $body when] eq ""} {
        lappend timings $body
    }
}
if {[llength $timings] != 1} {
    puts stderr "table_entry: [llength $timings] timing groups of $pin to $output, not one"
    exit 1
}
set table [lindex [liberty::groups [lindex $timings 0] $kind] 0 1]
set rows [liberty::attribute $table values]
puts [string trim [lindex [split [lindex $rows $row] ,] $column]]
