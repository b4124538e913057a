# ------------------------------------------------------------------------
# path_lib.tcl   shared procedures of the path checks
# ------------------------------------------------------------------------

proc middle {list} {
    return [lindex $list [expr {[llength $list] / 2}]]
}

proc edge_name {marker} {
    return [expr {$marker eq "^" ? "rise" : "fall"}]
}

proc other_edge {edge} {
    return [expr {$edge eq "rise" ? "fall" : "rise"}]
}

# ------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------

# Input edge times, stop and maximum step of a deck, in s. The window
# after each input edge holds the input edge and every stage's settling
# in turn (paths::settle_window), and the step is share of the quickest
# stage's estimated delay.
proc deck_timing {stages netlists wires corner share} {
    set info [char::corner_info $corner]
    set row [middle [dict get $info slews]]
    set slew [expr {$row * 1e-9}]
    set length [expr {max([char::edge_length $corner rise $row], [char::edge_length $corner fall $row]) * $slew}]
    lassign [paths::settle_window $stages $netlists $wires $corner] window quickest
    set window [expr {$window + $length}]
    set rise $length
    set fall [expr {$rise + $window}]
    return [list $rise $fall [expr {$fall + $window}] [expr {$quickest * $share}]]
}

# Deck header with every cell of paths (cell -> netlist file) included,
# since the characteriser's header includes one cell
proc deck_header {title corner check paths} {
    set lines {}
    foreach line [char::header $title [lindex [dict keys $paths] 0] $corner] {
        if {![string match ".include *" $line]} {
            lappend lines [string map [list char/run.tcl tests/$check.tcl] $line]
        }
    }
    dict for {cell path} $paths {
        lappend lines ".include \"$path\""
    }

    # Gear integration, as in the characteriser
    lappend lines ".option method=gear"
    return $lines
}

# Source of the input: the characteriser's measured edge shape, rising at
# rise and falling at fall
proc input_source {name node corner rise fall} {
    set info [char::corner_info $corner]
    set vdd [dict get $info vdd]
    set slew [expr {[middle [dict get $info slews]] * 1e-9}]
    set rising [char::edge_points $corner rise $rise $slew $vdd]
    set falling [char::edge_points $corner fall $fall $slew $vdd]
    return "V$name $node 0 pwl(0 0 [join $rising] [join $falling])"
}

proc deck_control {stop step} {
    return [list ".control" \
        "tran [format %.4g [expr {$stop / 2000}]] [format %.6g $stop] 0 [format %.4g $step]"]
}

# Measures of one edge: the delay from node from to node to, the 20 to
# 80 % time of to, and an echo of both under key
proc edge_measures {key name from from_edge to to_edge td vdd} {
    set half [expr {$vdd / 2.0}]
    set low [expr {$vdd * 0.2}]
    set high [expr {$vdd * 0.8}]
    set lines [list "meas tran d_$name trig $from val=$half td=$td $from_edge=1 targ $to val=$half td=$td $to_edge=1"]
    if {$to_edge eq "rise"} {
        lappend lines "meas tran s_$name trig $to val=$low td=$td rise=1 targ $to val=$high td=$td rise=1"
    } else {
        lappend lines "meas tran s_$name trig $to val=$high td=$td fall=1 targ $to val=$low td=$td fall=1"
    }
    lappend lines "echo \"delay $key \$&d_$name \$&s_$name\""
    return $lines
}

# Waits for the pool; any failed run fails the step
proc wait_simulations {check} {
    pool::wait
    if {[dict size $::failures]} {
        set messages [concat {*}[dict values $::failures]]
        char::fail [join $messages "\n$check: "]
    }
}

# ------------------------------------------------------------------------
# OpenSTA
# ------------------------------------------------------------------------

proc liberty_check {liberty} {
    if {![file readable $liberty]} {
        char::fail "cannot read Liberty file $liberty"
    }
}

# Corner of a Liberty file, from its library name
proc liberty_corner {liberty} {
    liberty_check $liberty
    if {![regexp {library\s*\(\s*"?[^"\s)]*__([^"\s)]+)"?\s*\)} [tests::read_text $liberty] -> corner]} {
        char::fail "$liberty: no library name ending in __CORNER"
    }
    char::corner_info $corner
    return $corner
}

# Corners of the Liberty files, one file a corner
proc liberty_corners {liberties} {
    set corners {}
    foreach liberty $liberties {
        lappend corners [liberty_corner $liberty]
    }
    if {[llength [lsort -unique $corners]] != [llength $corners]} {
        char::fail "two Liberty files of one corner: $corners"
    }
    return $corners
}

# OpenSTA script that reports both edges from input to output, given as
# the script names the ports. Helpers are script lines ahead of the run,
# and setup follows link_design.
proc sta_script {check liberty netlist module helpers setup input output} {
    set fields {input_pins slew cap fanout}
    set report "-unconstrained -to $output -fields {$fields} -digits 4"
    return [list "# OpenSTA script, written by tests/$check.tcl sta" \
        "proc stop {message} {" \
        "    puts \"$check: OpenSTA: \$message\"" \
        "    exit 1" \
        "}" \
        {*}$helpers \
        "if {\[catch {" \
        "    read_liberty [list [file normalize $liberty]]" \
        "    read_verilog [list [file normalize $netlist]]" \
        "    link_design $module" \
        {*}$setup \
        "    set_load 0 $output" \
        "    puts \"library \[get_full_name \[get_libs *\]\]\"" \
        "    report_units" \
        "    report_checks -rise_from $input $report" \
        "    report_checks -fall_from $input $report" \
        "} message\]} {" \
        "    stop \$message" \
        "}"]
}

# Writes the script beside the report and runs it. Warnings count as
# failures, since a warned link or Liberty may time another netlist; a
# warning whose text is in expected is left out of the report instead.
proc sta_run {check liberty lines outfile {expected {}}} {
    set script [file rootname $outfile].tcl
    file mkdir [file dirname $outfile]
    tests::write_text $script [join $lines \n]\n

    set status [catch {exec sta -no_init -no_splash -exit $script 2>@1} output]
    set kept {}
    foreach line [split $output \n] {
        if {[regexp {^Warning [0-9]+: .* line [0-9]+, (.*)$} $line -> text] && $text in $expected} {
            continue
        }
        if {[regexp {^(Error|Warning)} $line] || [string match "$check: *" $line]} {
            char::fail "OpenSTA on $liberty: [string trim $line]"
        }
        lappend kept $line
    }
    if {$status} {
        char::fail "OpenSTA on $liberty failed: [lindex [split $output \n] end]"
    }
    tests::write_text $outfile [join $kept \n]\n
}

# ------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------

# Reads a results file into result. Each of words takes one value, and
# every other line goes to the command prefix row with where, the line,
# its word count and the result so far; row returns the result.
proc read_results_file {path words row result} {
    if {![file readable $path]} {
        char::fail "cannot read ngspice results $path"
    }
    set number 0
    foreach line [split [tests::read_text $path] \n] {
        incr number
        set where "$path:$number"
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count]} {
            char::fail "$where: cannot read '$line'"
        }
        set word [lindex $line 0]
        if {$word in $words} {
            if {$count != 2} {
                char::fail "$where: '$word' takes one value: '$line'"
            }
            dict set result $word [lindex $line 1]
        } else {
            set result [{*}$row $where $line $count $result]
        }
    }
    foreach word $words {
        if {![dict exists $result $word]} {
            char::fail "$path has no '$word' line"
        }
    }
    return $result
}

proc edge_check {where edges} {
    foreach edge $edges {
        if {$edge ni {rise fall}} {
            char::fail "$where: edge '$edge' is neither rise nor fall"
        }
    }
}

proc number_check {where values} {
    foreach value $values {
        if {![char::is_number $value]} {
            char::fail "$where: '$value' is not a number"
        }
    }
}

# Report line {numbers marker description}, or "" for a line that is not a
# path line. A marker is the ^ or v between the numbers and the words.
proc path_line {path number line} {
    set words [regexp -all -inline {\S+} $line]
    set index [lsearch -regexp $words {^[v^]$}]
    if {$index < 0} {
        return ""
    }
    set numbers [lrange $words 0 [expr {$index - 1}]]
    if {[llength $numbers] ni {2 3 5}} {
        char::fail "$path:$number: cannot read '$line'"
    }
    foreach value $numbers {
        if {![char::is_number $value]} {
            char::fail "$path:$number: '$value' is not a number in '$line'"
        }
    }
    return [list $numbers [lindex $words $index] [join [lrange $words [expr {$index + 1}] end]]]
}

# Rounding allowed in a sum of the report: OpenSTA holds times in single
# precision, so the last of four digits can be off by several units at ss
proc slack {time} {
    return [expr {1e-3 + 1e-6 * abs($time)}]
}

# Reads the report of the path from port input to port output into a
# dict: library, units, and paths, each start edge -> {delay stages},
# stages a list {instance cell pin edge delay slew fanout} whose delay
# holds the wire before the cell. Instance names must match the regular
# expression instance, and with ideal set a wire that takes time fails.
proc read_report {path input output instance ideal} {
    if {![file readable $path]} {
        char::fail "cannot read OpenSTA report $path"
    }
    set columns {Fanout Cap Slew Delay Time Description}
    set pin_pattern "^($instance)/(\\w+)\$"

    # Lines that must read exactly so: state -> {line next}
    set fixed [dict create \
        group         {"Path Group: unconstrained" type} \
        type          {"Path Type: max" blank} \
        blank         {"" columns} \
        unconstrained {"(Path is unconstrained)" top}]

    set result [dict create units {} paths {}]
    set state top
    set number 0
    foreach line [split [string trimright [tests::read_text $path] \n] \n] {
        incr number
        set trimmed [regsub -all {\s+} [string trim $line] " "]
        set where "$path:$number"
        switch -- $state {
            top {
                if {$trimmed eq "" || [string index $trimmed 0] eq "#"} {
                    continue
                } elseif {[regexp {^library (\S+)$} $trimmed -> name]} {
                    if {[dict exists $result library]} {
                        char::fail "$where: a second library line"
                    }
                    dict set result library $name
                } elseif {[regexp {^(time|capacitance|resistance|voltage|current|power|distance) (\S+)$} $trimmed -> quantity unit]} {
                    dict set result units $quantity $unit
                } elseif {$trimmed eq "Startpoint: $input (input port)"} {
                    set state endpoint
                } elseif {$trimmed eq "No paths found."} {
                    char::fail "$where: OpenSTA found no path from $input to $output"
                } else {
                    char::fail "$where: cannot read '$line'"
                }
            }
            endpoint {
                if {$trimmed ne "Endpoint: $output (output port)"} {
                    char::fail "$where: the path does not end at output port $output: '$line'"
                }
                set state group
            }
            group - type - blank - unconstrained {
                lassign [dict get $fixed $state] expected next
                if {$trimmed ne $expected} {
                    char::fail "$where: cannot read '$line'"
                }
                set state $next
            }
            columns {
                if {[regexp -all -inline {\S+} $trimmed] ne $columns} {
                    char::fail "$where: the columns are not '$columns': '$line'"
                }
                set state rule
            }
            rule {
                if {![regexp {^-+$} $trimmed]} {
                    char::fail "$where: cannot read '$line'"
                }
                set state external
            }
            external {
                set parsed [path_line $path $number $line]
                lassign $parsed numbers marker words
                if {$words ne "input external delay" || [llength $numbers] != 2} {
                    char::fail "$where: the path does not start with the input external delay: '$line'"
                }
                set start [edge_name $marker]
                if {[dict exists $result paths $start]} {
                    char::fail "$where: a second path from a $start of $input"
                }
                set time [lindex $numbers 1]
                set edge $marker
                set stages {}
                set previous ""
                set state body
            }
            body {
                if {[regexp {^(\S+) data arrival time$} $trimmed -> arrival]} {
                    if {![char::is_number $arrival]} {
                        char::fail "$where: '$arrival' is not a number in '$line'"
                    }
                    if {$previous ne "port"} {
                        char::fail "$where: the path stops before output port $output"
                    }
                    if {abs($arrival - $time) > [slack $time]} {
                        char::fail "$where: arrival $arrival is not the last time $time"
                    }
                    dict set result paths $start [list [expr {$arrival - $origin}] $stages]
                    set state closing
                    continue
                }
                set parsed [path_line $path $number $line]
                if {$parsed eq ""} {
                    char::fail "$where: cannot read '$line'"
                }
                lassign $parsed numbers marker words
                if {![regexp {^(\S+) \((\S+)\)$} $words -> point owner]} {
                    char::fail "$where: cannot read '$words'"
                }
                set delay [lindex $numbers end-1]
                set now [lindex $numbers end]
                if {abs($time + $delay - $now) > [slack $now]} {
                    char::fail "$where: time $now is not $time + $delay"
                }
                set time $now
                if {[llength $numbers] == 5} {
                    lassign $numbers fanout cap slew

                    # A driver: the input port, or a cell output
                    if {$point eq $input && $owner eq "in" && $previous eq ""} {
                        if {$marker ne $edge || $delay != 0} {
                            char::fail "$where: port $input moves at '$line'"
                        }
                        set origin $now
                    } elseif {[regexp $pin_pattern $point -> driver output_pin] && $previous eq "load"} {
                        lassign $load load_instance load_pin load_owner wire
                        if {$driver ne $load_instance || $owner ne $load_owner} {
                            char::fail "$where: $point follows $load_instance/$load_pin"
                        }
                        lappend stages [dict create instance $driver cell $owner \
                            pin $load_pin edge [edge_name $marker] delay [expr {$wire + $delay}] \
                            slew $slew fanout $fanout]
                    } else {
                        char::fail "$where: cannot place '$line' in the path"
                    }
                    set edge $marker
                    set previous driver
                } elseif {[llength $numbers] == 3} {

                    # A load at the end of a wire, which keeps the edge
                    if {$previous ne "driver"} {
                        char::fail "$where: cannot place '$line' in the path"
                    }
                    if {$marker ne $edge} {
                        char::fail "$where: the edge turns on a wire at '$line'"
                    }
                    if {$ideal && $delay != 0} {
                        char::fail "$where: the wire to $point has a delay of $delay"
                    }
                    if {$point eq $output && $owner eq "out"} {
                        set previous port
                    } elseif {[regexp $pin_pattern $point -> load_instance load_pin]} {
                        set load [list $load_instance $load_pin $owner $delay]
                        set previous load
                    } else {
                        char::fail "$where: cannot place '$line' in the path"
                    }
                } else {
                    char::fail "$where: cannot read '$line'"
                }
            }
            closing {
                if {![regexp {^-+$} $trimmed]} {
                    char::fail "$where: cannot read '$line'"
                }
                set state unconstrained
            }
        }
    }
    if {$state ne "top"} {
        char::fail "$path is truncated: it ends inside a path"
    }
    if {![dict exists $result library]} {
        char::fail "$path names no library"
    }
    foreach {quantity unit} {time 1ns capacitance 1pF} {
        if {![dict exists $result units $quantity] || [dict get $result units $quantity] ne $unit} {
            char::fail "$path: the $quantity unit is not $unit"
        }
    }
    foreach start {rise fall} {
        if {![dict exists $result paths $start]} {
            char::fail "$path is truncated: it holds no path from a $start of $input"
        }
    }
    return $result
}

# Corner of the results, which the report's library must be of
proc report_corner {results results_path report report_path} {
    set corner [dict get $results corner]
    set library [dict get $report library]
    if {![string match *__$corner $library]} {
        char::fail "$report_path times library $library, not one of corner $corner as $results_path"
    }
    return $corner
}
