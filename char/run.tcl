#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# run.tcl   characterisation runner: ngspice decks to measured tables
# ------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join [file dirname [file normalize [info script]]] pool.tcl]

proc usage {} {
    puts stderr "usage: tclsh char/run.tcl --corner CORNER \[--corner CORNER\] CELL..."
    exit 2
}

# ------------------------------------------------------------------------
# One cell at one corner
# ------------------------------------------------------------------------

# results(unit) holds, per arc {pin output sense}, the table job's points
# for each edge, and the leakage lines
array set results {}

proc unit_folder {corner cell} {
    return [file join $char::root build char $corner $cell]
}

proc middle {list} {
    return [lindex $list [expr {[llength $list] / 2}]]
}

proc state_name {state} {
    set name ""
    dict for {pin value} $state {
        append name $pin$value
    }
    return [expr {$name eq "" ? "none" : $name}]
}

proc plan {corner cell} {
    set unit [unit_folder $corner $cell]
    file delete -force $unit
    file mkdir $unit
    set info [char::cell_info $cell]
    char::read_netlist [file join $char::root build extracted $cell.spice] $cell
    set ::results($unit) [dict create corner $corner cell $cell arcs {} pending 0]

    pool::add [file join $unit leakage] [char::leakage_deck $cell $corner] \
        [list leakage_done $unit]
    dict incr ::results($unit) pending

    # One capacitance run per corner serves every cell
    dict incr ::results($unit) pending

    set inputs [dict get $info inputs]
    dict for {output function} [dict get $info outputs] {
        foreach pin $inputs {
            dict for {sense states} [char::sensitising $function $inputs $pin] {
                set arc [list $pin $output $sense]
                dict set ::results($unit) arcs $arc [dict create states $states]
                if {[llength $states] == 1} {
                    set state [lindex $states 0]
                    dict set ::results($unit) arcs $arc choice [dict create rise $state fall $state]
                    add_table $unit $arc $state
                } else {
                    add_selection $unit $arc $states
                }
            }
        }
    }
}

# Every side state at the middle of the table
proc add_selection {unit arc states} {
    lassign $arc pin output sense
    set corner [dict get $::results($unit) corner]
    set cell [dict get $::results($unit) cell]
    set info [char::corner_info $corner]
    set slew [middle [dict get $info slews]]
    set load [middle [dict get $info loads]]
    set points {}
    set index 0
    foreach state $states {
        lappend points [list $index $slew $load $state]
        incr index
    }
    set folder [file join $unit select_${pin}_${output}_$sense]
    pool::add $folder [char::arc_deck $cell $corner $pin $output $sense $points] \
        [list selection_done $unit $arc]
    dict incr ::results($unit) pending
}

proc selection_done {unit arc folder} {
    set states [dict get $::results($unit) arcs $arc states]
    set keys {}
    for {set k 0} {$k < [llength $states]} {incr k} {
        lappend keys $k
    }
    set found [char::results [file join $folder ngspice.log] point $keys 8]
    lassign $arc pin output sense
    set first [expr {$sense eq "positive_unate" ? "rise" : "fall"}]
    set second [expr {$sense eq "positive_unate" ? "fall" : "rise"}]
    foreach {edge column} [list $first 0 $second 4] {
        set delays {}
        foreach key $keys {
            lappend delays [list [lindex $states $key] [lindex [dict get $found $key] $column]]
        }
        dict set choice $edge [lindex [char::slowest $delays] 0]
    }
    dict set ::results($unit) arcs $arc choice $choice
    foreach state [lsort -unique [dict values $choice]] {
        add_table $unit $arc $state
    }
    pending_done $unit
}

# The whole table with one side state
proc add_table {unit arc state} {
    lassign $arc pin output sense
    set corner [dict get $::results($unit) corner]
    set cell [dict get $::results($unit) cell]
    set info [char::corner_info $corner]
    set points {}
    set row 0
    foreach slew [dict get $info slews] {
        set column 0
        foreach load [dict get $info loads] {
            lappend points [list $row.$column $slew $load $state]
            incr column
        }
        incr row
    }
    set folder [file join $unit table_${pin}_${output}_${sense}_[state_name $state]]
    pool::add $folder [char::arc_deck $cell $corner $pin $output $sense $points] \
        [list table_done $unit $arc $state $points]
    dict incr ::results($unit) pending
}

proc table_done {unit arc state points folder} {
    set keys {}
    foreach point $points {
        lappend keys [lindex $point 0]
    }
    set found [char::results [file join $folder ngspice.log] point $keys 8]
    dict set ::results($unit) arcs $arc tables [state_name $state] $found
    pending_done $unit
}

proc leakage_done {unit folder} {
    set cell [dict get $::results($unit) cell]
    set count [llength [char::vectors [dict get [char::cell_info $cell] inputs]]]
    set keys {}
    foreach label {gmin gmin_low} {
        for {set k 0} {$k < $count} {incr k} {
            lappend keys $label.$k
        }
    }
    set found [char::results [file join $folder ngspice.log] leakage $keys 1]
    foreach label {gmin gmin_low} {
        set $label {}
        for {set k 0} {$k < $count} {incr k} {
            dict set $label $k [dict get $found $label.$k]
        }
    }
    dict set ::results($unit) leakage [list $gmin $gmin_low]
    pending_done $unit
}

# Each pin's capacitance by edge, in pF, from the driver's delays, for
# every cell of one corner's run
proc capacitance_done {corner cells folder} {
    set rungs {}
    for {set k 0} {$k < [llength $char::ladder]} {incr k} {
        lappend rungs $k
    }
    set keys {}
    foreach cell $cells {
        foreach pin [dict get [char::cell_info $cell] inputs] {
            lappend keys $cell.$pin
        }
    }
    set log [file join $folder ngspice.log]
    set matches [char::results $log match $keys 2]
    set ladder [char::results $log ladder $rungs 2]
    set load [lindex [dict get [char::corner_info $corner] loads] 2]
    set capacitances [lmap share $char::ladder {expr {$share * $load}}]
    foreach cell $cells {
        set unit [unit_folder $corner $cell]
        if {[catch {
            foreach pin [dict get [char::cell_info $cell] inputs] {
                foreach edge {fall rise} column {0 1} {
                    set delays [lmap rung $rungs {lindex [dict get $ladder $rung] $column}]
                    set total [char::matched_capacitance "$cell $pin $edge at $corner" \
                        $capacitances $delays [lindex [dict get $matches $cell.$pin] $column]]
                    dict set ::results($unit) capacitance $pin $edge \
                        [format %.6g [expr {$total / $char::copies}]]
                }
            }
        } message options]} {
            set message [char::reason $message $options]
            dict lappend ::failures $unit $message
        }
        pending_done $unit
    }
}

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc pending_done {unit} {
    dict incr ::results($unit) pending -1
    if {[dict get $::results($unit) pending] == 0} {
        if {![dict exists $::failures $unit]} {
            if {[catch {write_tables $unit} message options]} {
                set message [char::reason $message $options]
                dict lappend ::failures $unit $message
            }
        }
    }
}

# ------------------------------------------------------------------------
# Tables and report
# ------------------------------------------------------------------------

proc cell_area {cell} {
    lassign [char::lef_size [file join $char::root cells $cell $cell.lef] $cell] width height
    return [format %.6g [expr {$width * $height}]]
}

# Supply current of one input state at the first gmin, in A
proc leakage_current {unit cell state} {
    set index 0
    foreach pin [dict get [char::cell_info $cell] inputs] {
        set index [expr {2 * $index + [dict get $state $pin]}]
    }
    return [expr {-[dict get [lindex [dict get $::results($unit) leakage] 0] $index]}]
}

proc write_tables {unit} {
    set corner [dict get $::results($unit) corner]
    set cell [dict get $::results($unit) cell]
    set info [char::corner_info $corner]
    set vdd [dict get $info vdd]
    set slews [dict get $info slews]
    set loads [dict get $info loads]
    set middle_key "[expr {[llength $slews] / 2}].[expr {[llength $loads] / 2}]"
    set lines [list "# $cell at $corner, written by char/run.tcl" \
        [list cell $cell] [list corner $corner] [list vdd $vdd] \
        [list temp [dict get $info temp]] [list area [cell_area $cell]] \
        [list index_1 {*}$slews] [list index_2 {*}$loads]]
    lappend lines [list shares {*}[lindex [char::edge_shape $corner rise [lindex $slews 0]] 0]]
    foreach edge {rise fall} {
        foreach slew $slews {
            lappend lines [list edge $edge $slew {*}[lindex [char::edge_shape $corner $edge $slew] 1]]
        }
    }
    set catalogue [char::cell_info $cell]
    foreach pin [dict get $catalogue inputs] {
        lappend lines [list input $pin]
    }
    dict for {pin function} [dict get $catalogue outputs] {
        lappend lines [list output $pin $function]
    }
    set report [list "$cell at $corner"]

    set netlist [char::read_netlist [file join $char::root build extracted $cell.spice] $cell]
    set capacitance [dict create]
    dict for {arc data} [dict get $::results($unit) arcs] {
        lassign $arc pin output sense
        set choice [dict get $data choice]
        set rising_first [expr {$sense eq "positive_unate"}]
        set states [dict get $data states]
        set senses [char::sensitising [dict get $catalogue outputs $output] \
            [dict get $catalogue inputs] $pin]
        set when ""
        if {[dict size $senses] > 1} {
            set when [join [lmap state $states {char::when $state}] " | "]
        }
        lappend lines [list timing $pin $output $sense $when]
        foreach edge {rise fall} {
            set state [dict get $choice $edge]
            set found [dict get $data tables [state_name $state]]
            set offset [expr {($edge eq "rise") == $rising_first ? 0 : 4}]
            set final [dict replace $state $pin [expr {$offset == 0}]]
            set leakage [leakage_current $unit $cell $final]
            set rising [char::rising_outputs $catalogue $state $pin [expr {$offset == 0}]]
            set delay {}
            set slew {}
            set energy {}
            for {set row 0} {$row < [llength $slews]} {incr row} {
                for {set column 0} {$column < [llength $loads]} {incr column} {
                    set values [dict get $found $row.$column]
                    lassign [lrange $values $offset [expr {$offset + 3}]] d s q e
                    set load [lindex $loads $column]
                    lassign [char::timing [lindex $slews $row] $load $netlist \
                        $output $corner] edge_length window
                    set joules [expr {-$vdd * $e - $vdd * $leakage * $window
                                      - $rising * $load * 1e-12 * $vdd * $vdd}]
                    lappend delay [format %.6g [expr {$d * 1e9}]]
                    lappend slew [format %.6g [expr {$s * 1e9}]]
                    lappend energy [format %.6g [expr {$joules * 1e12}]]
                }
            }
            lappend lines [list table $pin $output $sense cell_$edge {*}$delay]
            lappend lines [list table $pin $output $sense ${edge}_transition {*}$slew]
            lappend lines [list table $pin $output $sense ${edge}_energy {*}$energy]
            lappend report "  $pin to $output $sense $edge: side state [expr {$state eq "" ? "none" : [char::when $state]}], middle delay [lindex $delay 12] ns"

            # Input charge over the swing, from the middle point
            set values [dict get $found $middle_key]
            set input_edge [expr {$offset == 0 ? "rise" : "fall"}]
            set charge [lindex $values [expr {$offset + 2}]]
            if {![dict exists $capacitance $pin $input_edge]} {
                dict set capacitance $pin $input_edge [format %.6g [expr {abs($charge) / $vdd * 1e12}]]
            }
        }
    }
    dict for {pin edges} [dict get $::results($unit) capacitance] {
        lassign [list [dict get $edges rise] [dict get $edges fall]] rise fall
        lappend lines [list capacitance $pin $rise $fall]
        lappend report [format "  %s capacitance rise %s pF, fall %s pF (charge over swing %s, %s)" \
            $pin $rise $fall [dict get $capacitance $pin rise] [dict get $capacitance $pin fall]]
    }

    lassign [dict get $::results($unit) leakage] normal low
    set index 0
    set ranked {}
    foreach state [char::vectors [dict get [char::cell_info $cell] inputs]] {
        set watts [expr {-$vdd * [dict get $normal $index]}]
        set watts_low [expr {-$vdd * [dict get $low $index]}]
        set moved [char::leakage_move "$cell at $corner in state [char::when $state]" $watts $watts_low]
        set status [char::leakage_status [expr {$watts / $vdd}]]
        lappend lines [list leakage [char::when $state] [format %.6g $watts] [format %.6g $watts_low] [format %.4f $moved] $status]
        lappend ranked [list [char::when $state] $watts $status]
        incr index
    }
    set ranked [lsort -real -index 1 $ranked]
    foreach {label entry} [list least [lindex $ranked 0] greatest [lindex $ranked end]] {
        lassign $entry when watts status
        lappend report [format "  leakage %s: %s, %.4g pW (%s)" $label $when [expr {$watts * 1e12}] $status]
    }
    foreach entry $ranked {
        lassign $entry when watts status
        if {$status eq "unresolved"} {
            lappend report [format "  leakage unresolved: %s, %.3g fA, below %.2g fA" $when [expr {$watts / $vdd * 1e15}] [expr {$char::resolved * 1e15}]]
        }
    }

    set handle [open [file join $unit $cell.tables] w]
    puts $handle [join $lines \n]
    close $handle
    set handle [open [file join $unit report.txt] w]
    puts $handle [join $report \n]
    close $handle
}

# ------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------

set arguments [char::corner_arguments $argv]
if {$arguments eq ""} {
    usage
}
lassign $arguments corners cells
if {$corners eq "" || $cells eq ""} {
    usage
}

pool::workers_from_env

set start [clock milliseconds]
foreach corner $corners {
    set planned {}
    foreach cell $cells {
        set unit [unit_folder $corner $cell]
        if {[catch {plan $corner $cell} message options]} {
            set message [char::reason $message $options]
            dict lappend failures $unit $message
        } else {
            lappend planned $cell
        }
    }
    if {$planned ne ""} {
        set folder [file join $char::root build char $corner capacitance]
        if {[catch {
            pool::add $folder [char::capacitance_deck $planned $corner] \
                [list capacitance_done $corner $planned]
        } message options]} {
            set message [char::reason $message $options]
            dict lappend failures [file dirname $folder] $message
        }
    }
}
pool::wait

# A failed capacitance run fails every cell of its corner
foreach corner $corners {
    set key [file join $char::root build char $corner]
    if {[dict exists $failures $key]} {
        foreach cell $cells {
            foreach message [dict get $failures $key] {
                dict lappend failures [unit_folder $corner $cell] $message
            }
        }
    }
}

set status 0
set report {}
foreach corner $corners {
    foreach cell $cells {
        set unit [unit_folder $corner $cell]
        if {[dict exists $failures $unit]} {
            file delete [file join $unit $cell.tables]
            foreach message [dict get $failures $unit] {
                lappend report "char: $cell at $corner FAILED: $message"
            }
            set status 1
        } else {
            lappend report [string trimright [read_file [file join $unit report.txt]]] ""
        }
    }
}
lappend report [format "char: %d cells at %d corners on %d workers in %.1f s" \
    [llength $cells] [llength $corners] $pool::workers \
    [expr {([clock milliseconds] - $start) / 1000.0}]]
file mkdir [file join $char::root build char]
set handle [open [file join $char::root build char report.txt] w]
puts $handle [join $report \n]
close $handle
puts [join $report \n]
exit $status
