#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# edit_liberty.tcl   faulty Liberty copies for the hand_inv cases
# ------------------------------------------------------------------------

# Edits apply inside one cell group only:
#   scale GROUP FACTOR         every value of the GROUP tables
#   scale_leakage WHEN FACTOR  the leakage value of state WHEN
#   exchange TEXT OTHER        each TEXT for OTHER and back
# An edit that changes no line is an error, so no case runs on a plain copy.

proc usage {} {
    puts stderr "usage: tclsh edit_liberty.tcl INPUT OUTPUT CELL EDIT ARGUMENT ARGUMENT"
    exit 2
}

# Every number inside the quoted strings of a line, times factor
proc scale_quoted {line factor} {
    set result ""
    while {[regexp -indices {"([^"]*)"} $line whole inner]} {
        lassign $inner first last
        set values {}
        foreach word [split [string range $line $first $last] ,] {
            lappend values [format %.6g [expr {[string trim $word] * $factor}]]
        }
        append result [string range $line 0 [expr {$first - 1}]] [join $values ", "] \"
        set line [string range $line [expr {[lindex $whole 1] + 1}] end]
    }
    return $result$line
}

if {$argc != 6} {
    usage
}
lassign $argv input output cell edit first second
if {$edit ni {scale scale_leakage exchange}} {
    usage
}

set handle [open $input]
set text [read $handle]
close $handle

set lines {}
set changed 0
set inside 0
set depth 0
set group ""
set when ""
foreach line [split $text \n] {
    set before $line
    if {!$inside && [string first "cell (\"$cell\")" $line] >= 0} {
        set inside 1
        set depth 0
    }
    if {$inside} {
        if {[string match "*\{*" $line]} {
            regexp {^\s*([a-z_]+)} $line -> group
        } elseif {$edit eq "scale" && $group eq $first} {
            set line [scale_quoted $line $second]
        } elseif {$edit eq "scale_leakage" && $group eq "leakage_power"} {
            regexp {when\s*:\s*"([^"]*)"} $line -> when
            if {$when eq $first
                    && [regexp {^(\s*value\s*:\s*)([^;\s]+)(.*)$} $line -> head value tail]} {
                set line $head[format %.6g [expr {$value * $second}]]$tail
            }
        }
        if {$edit eq "exchange"} {
            set line [string map [list $first $second $second $first] $line]
        }

        # Group ends
        set depth [expr {$depth + [regexp -all {\{} $line] - [regexp -all {\}} $line]}]
        if {[string match "*\}*" $line]} {
            set group ""
            set when ""
            if {$depth <= 0} {
                set inside 0
            }
        }
    }
    if {$line ne $before} {
        incr changed
    }
    lappend lines $line
}

if {$changed == 0} {
    puts "edit_liberty: $edit $first $second changed no line of $cell in $input"
    exit 1
}
set handle [open $output w]
puts -nonewline $handle [join $lines \n]
close $handle
puts "edit_liberty: $changed lines changed"
