#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# edge_reading.tcl   characteriser's input edge against the chain's waveform
# ------------------------------------------------------------------------

# Reads the tail of each edge, the time from 80 % to 99 % of the swing
# over the 20 to 80 % time, once from the chain's own waveform and once
# from the input that a characteriser deck of eg_inv_1 gives ngspice.
# The rising and falling tails of the chain differ by about 15 % at tt,
# so a band of 5 % catches an edge drawn with the other edge's shape.
set band 1.05

proc usage {} {
    puts stderr "usage: tclsh tests/edge_reading.tcl CHAIN_WAVEFORM \[CHARACTERISER_ROOT\]"
    exit 2
}

proc stop {message} {
    puts "edge_reading: $message"
    puts "edge_reading: cannot run, so nothing was checked"
    exit 1
}

if {$argc < 1 || $argc > 2} {
    usage
}
set chain [lindex $argv 0]
set root [file dirname [file dirname [file normalize [info script]]]]
if {$argc == 2} {
    set root [file normalize [lindex $argv 1]]
}
source [file join $root char lib.tcl]
source [file join $root char pool.tcl]

set cell    eg_inv_1
set corner  tt_025C_0v50
set scratch [file join [pwd] build tests edge_reading]

# ------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------

# Two columns from ngspice's wrdata: time and volts
proc read_waveform {path} {
    if {![file readable $path]} {
        stop "no waveform $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set samples {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || ![char::is_number [lindex $words 0]]
                || ![char::is_number [lindex $words 1]]} {
            stop "$path:$number: cannot read '$line'"
        }
        lappend samples $words
    }
    if {[llength $samples] < 100} {
        stop "$path holds [llength $samples] samples, too few for an edge"
    }
    return $samples
}

# First time after from at which the waveform crosses level in the given
# direction, between samples
proc crossing {samples level direction from} {
    set previous {}
    foreach sample $samples {
        lassign $sample time volts
        if {$time < $from} {
            continue
        }
        if {$previous ne ""} {
            lassign $previous time_before volts_before
            set crossed [expr {$direction eq "rise"
                ? $volts_before < $level && $volts >= $level
                : $volts_before > $level && $volts <= $level}]
            if {$crossed} {
                return [expr {$time_before + ($level - $volts_before)
                              * ($time - $time_before) / ($volts - $volts_before)}]
            }
        }
        set previous $sample
    }
    stop "the waveform never [expr {$direction eq "rise" ? "rises" : "falls"}] through $level V"
}

# Tail over the 20 to 80 % time of the first rising edge and the falling
# edge after it
proc tails {samples vdd} {
    set result [dict create]
    set from 0
    foreach edge {rise fall} {
        set times {}
        foreach share {0.2 0.8 0.99} {
            set level [expr {$edge eq "rise" ? $share * $vdd : (1 - $share) * $vdd}]
            lappend times [crossing $samples $level $edge $from]
        }
        lassign $times low high end
        dict set result $edge [expr {($end - $high) / ($high - $low)}]
        set from $end
    }
    return $result
}

# ------------------------------------------------------------------------
# The characteriser's input
# ------------------------------------------------------------------------

# One point at the middle of the table, with the input written out
proc deck_input {} {
    set info [char::corner_info $::corner]
    set slew [lindex [dict get $info slews] 2]
    set load [lindex [dict get $info loads] 2]
    if {[catch {char::arc_deck $::cell $::corner A Y negative_unate \
                    [list [list 0.0 $slew $load {}]]} deck]} {
        stop $deck
    }
    set deck [string map [list "\n.endc\n" "\nwrdata input.txt v(in_A)\n.endc\n"] $deck]
    pool::add $::scratch $deck list
    pool::wait
    if {[dict size $::failures]} {
        stop [join [concat {*}[dict values $::failures]] "; "]
    }
    return [file join $::scratch input.txt]
}

# ------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------

set vdd [dict get [char::corner_info $corner] vdd]
set chain_tails [tails [read_waveform $chain] $vdd]
set deck_tails [tails [read_waveform [deck_input]] $vdd]

set problems 0
foreach edge {rise fall} {
    set read [dict get $chain_tails $edge]
    set used [dict get $deck_tails $edge]
    set ratio [expr {$used / $read}]
    set line [format "%s edge at %s: 80 to 99 %% over 20 to 80 %%, chain %.4f, deck %.4f, ratio %.3f" \
        $edge $corner $read $used $ratio]
    if {$ratio < 1.0 / $band || $ratio > $band} {
        puts [format "FAIL %s, outside %.3f to %.3f" $line [expr {1.0 / $band}] $band]
        incr problems
    } else {
        puts "     $line"
    }
}
puts "edge_reading: $problems problems"
exit [expr {$problems ? 1 : 0}]
