#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# path_check.tcl   path stage delays of ngspice against OpenSTA
# ------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
source [file join $root char lib.tcl]
source [file join $root char pool.tcl]
source [file join $root tests lib.tcl]

# The path runs from port in to port out. Every other input port is held
# at VDD, in ngspice by the rail and in OpenSTA by case analysis.
set path_input  in
set path_output out
set bound       5.0

# The maximum step is this share of the quickest stage's estimated delay.
# Against steps of 1/200 at tt and 1/40 at ss, no stage moved by 0.05 %.
set step_share  0.1

proc usage {} {
    puts stderr "usage: tclsh tests/path_check.tcl simulate NETLIST.v CORNER OUTFOLDER \[EXTRACTED\]"
    puts stderr "       tclsh tests/path_check.tcl sta NETLIST.v LIBERTY CORNER OUTFILE"
    puts stderr "       tclsh tests/path_check.tcl compare RESULTS REPORT"
    puts stderr "       tclsh tests/path_check.tcl run NETLIST.v OUTFOLDER LIBERTY..."
    exit 2
}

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
# Structural Verilog
# ------------------------------------------------------------------------

# Module, ports {name direction}, wires, and instances {name cell pins},
# with pins a dict pin -> net ("" when left open)
proc read_verilog {path} {
    if {![file readable $path]} {
        char::fail "cannot read netlist $path"
    }
    set text [tests::read_text $path]
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text " " text
    set text [string trim $text]
    if {![regexp {^module\s+(\w+)\s*\(([^)]*)\)\s*;(.*)\mendmodule$} $text -> module header body]} {
        char::fail "$path: cannot read the module and its port list"
    }
    set header_ports [lmap name [split $header ,] {string trim $name}]

    set ports [dict create]
    set wires {}
    set instances {}
    foreach statement [split $body ";"] {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        if {$statement eq ""} {
            continue
        }
        if {[regexp {^(input|output|wire) (.+)$} $statement -> kind names]} {
            foreach name [split $names ,] {
                set name [string trim $name]
                if {![regexp {^[A-Za-z_]\w*$} $name]} {
                    char::fail "$path: cannot read the name '$name' in '$statement'"
                }
                if {$name in $wires || [dict exists $ports $name]} {
                    char::fail "$path: $name is declared twice"
                }
                if {$kind eq "wire"} {
                    lappend wires $name
                } else {
                    dict set ports $name $kind
                }
            }
        } elseif {[regexp {^([A-Za-z_]\w*) ([A-Za-z_]\w*) ?\((.*)\)$} $statement -> cell name list]} {
            set pins [dict create]
            foreach {whole pin net} [regexp -all -inline {\.\s*(\w+)\s*\(\s*(\w*)\s*\)} $list] {
                if {[dict exists $pins $pin]} {
                    char::fail "$path: $name connects $pin twice"
                }
                dict set pins $pin $net
            }
            set rest [regsub -all {\.\s*\w+\s*\(\s*\w*\s*\)} $list ""]
            if {[string trim $rest " ,"] ne ""} {
                char::fail "$path: $name has a connection that is not by name: '$list'"
            }
            lappend instances [list $name $cell $pins]
        } else {
            char::fail "$path: cannot read '$statement'"
        }
    }
    if {[lsort $header_ports] ne [lsort [dict keys $ports]]} {
        char::fail "$path: the port list {$header_ports} does not match the declared ports {[dict keys $ports]}"
    }
    return [dict create module $module ports $ports wires $wires instances $instances]
}

# Checks the design against the catalogue and traces the path back from
# the output; returns the stages in order and the held ports
proc trace_path {design} {
    set ports [dict get $design ports]
    foreach port [list $::path_input $::path_output] direction {input output} {
        if {![dict exists $ports $port] || [dict get $ports $port] ne $direction} {
            char::fail "the netlist has no $direction port $port"
        }
    }
    set held {}
    dict for {port direction} $ports {
        if {$direction eq "input" && $port ne $::path_input} {
            lappend held $port
        } elseif {$direction eq "output" && $port ne $::path_output} {
            char::fail "output port $port is not the path output $::path_output"
        }
    }
    set nets [concat [dict keys $ports] [dict get $design wires]]

    # Drivers and loads of every net
    set drivers [dict create]
    set loads [dict create]
    foreach port [dict keys $ports] {
        if {[dict get $ports $port] eq "input"} {
            dict set drivers $port [list port $port]
        }
    }
    foreach instance [dict get $design instances] {
        lassign $instance name cell pins
        set info [char::cell_info $cell]
        set inputs [dict get $info inputs]
        set outputs [dict keys [dict get $info outputs]]
        if {[lsort [dict keys $pins]] ne [lsort [concat $inputs $outputs]]} {
            char::fail "$name connects {[dict keys $pins]}, but $cell has {[concat $inputs $outputs]}"
        }
        dict for {pin net} $pins {
            if {$net eq ""} {
                if {$pin in $inputs} {
                    char::fail "input $pin of $name is left open"
                }
                continue
            }
            if {$net ni $nets} {
                char::fail "$name/$pin connects $net, which is not declared"
            }
            if {$pin in $inputs} {
                dict lappend loads $net [list $name $pin]
            } else {
                if {[dict exists $drivers $net]} {
                    char::fail "net $net has two drivers"
                }
                dict set drivers $net [list $name $pin]
            }
        }
    }

    # Back from the output to the input
    set cells [dict create]
    foreach instance [dict get $design instances] {
        dict set cells [lindex $instance 0] [lrange $instance 1 2]
    }
    set stages {}
    set net $::path_output
    while {$net ne $::path_input} {
        if {![dict exists $drivers $net]} {
            char::fail "net $net on the path has no driver"
        }
        lassign [dict get $drivers $net] name output
        if {$name eq "port"} {
            char::fail "the path reaches input port $output, which is held"
        }
        if {[llength $stages] > [llength [dict get $design instances]]} {
            char::fail "the path from $::path_output loops"
        }
        lassign [dict get $cells $name] cell pins
        set info [char::cell_info $cell]
        set path_pins {}
        set state [dict create]
        foreach pin [dict get $info inputs] {
            set input [dict get $pins $pin]
            if {$input in $held} {
                dict set state $pin 1
            } else {
                lappend path_pins $pin
            }
        }
        if {[llength $path_pins] != 1} {
            char::fail "$name has [llength $path_pins] inputs off the held ports, not one"
        }
        set pin [lindex $path_pins 0]
        set function [dict get $info outputs $output]
        set low [char::evaluate $function [dict get $info inputs] [dict replace $state $pin 0]]
        set high [char::evaluate $function [dict get $info inputs] [dict replace $state $pin 1]]
        if {$low == $high} {
            char::fail "$name/$output does not follow $pin with the held inputs at 1"
        }
        set fanout [expr {[dict exists $loads $net] ? [llength [dict get $loads $net]] : 0}]
        set stage [dict create instance $name cell $cell pin $pin output $output net $net \
            input [dict get $pins $pin] fanout $fanout sense [expr {$high ? "positive" : "negative"}] \
            port [expr {$net eq $::path_output}]]
        set stages [linsert $stages 0 $stage]
        set net [dict get $pins $pin]
    }
    if {$stages eq ""} {
        char::fail "no cell lies between $::path_input and $::path_output"
    }
    return [list $stages $held]
}

# Output edge of every stage for one input edge: list of edges
proc stage_edges {stages edge} {
    set result {}
    foreach stage $stages {
        if {[dict get $stage sense] eq "negative"} {
            set edge [other_edge $edge]
        }
        lappend result $edge
    }
    return $result
}

# ------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------

# Each cell's extracted netlist, read once
proc cell_netlists {design extracted} {
    set netlists [dict create]
    foreach instance [dict get $design instances] {
        set cell [lindex $instance 1]
        if {![dict exists $netlists $cell]} {
            set path [file join $extracted $cell.spice]
            dict set netlists $cell [dict create path [file normalize $path] \
                data [char::read_netlist $path $cell]]
        }
    }
    return $netlists
}

# Edge length, window, maximum step and the quickest stage's estimate, in s.
# A stage settles in settle x C x VDD / weakest on-current, as in the
# characteriser, and the window holds every stage's settling in turn. A
# gate input counts as a quarter of the corner's middle load, which is a
# fanout of four of eg_inv_1.
proc path_timing {stages netlists corner} {
    set info [char::corner_info $corner]
    set vdd [dict get $info vdd]
    set slew [expr {[middle [dict get $info slews]] * 1e-9}]
    set gate [expr {[middle [dict get $info loads]] / 4.0 * 1e-12}]
    set length [expr {max([char::edge_length $corner rise], [char::edge_length $corner fall]) * $slew}]
    set window $length
    set quickest ""
    foreach stage $stages {
        set netlist [dict get $netlists [dict get $stage cell] data]
        set caps [dict get $netlist caps]
        set output [dict get $stage output]
        set own [expr {[dict exists $caps $output] ? [dict get $caps $output] : 0.0}]
        set load [expr {max(1, [dict get $stage fanout]) * $gate + $own}]
        set weakest [char::weakest_current $netlist $corner]
        set window [expr {$window + $char::settle * $load * $vdd / $weakest}]

        # Half the swing at the strongest device's current
        set strongest [strongest_current $netlist $corner]
        set estimate [expr {$load * $vdd / 2.0 / $strongest}]
        if {$quickest eq "" || $estimate < $quickest} {
            set quickest $estimate
        }
    }
    set step [expr {$quickest * $::step_share}]
    return [list $length $window $step $quickest]
}

proc strongest_current {netlist corner} {
    set currents [dict get [char::corner_info $corner] on_current]
    set strongest 0
    foreach device [dict get $netlist devices] {
        lassign $device model width
        if {![dict exists $currents $model]} {
            char::fail "no on-current of $model at $corner in char/corners.tcl"
        }
        set strongest [expr {max($strongest, [dict get $currents $model] * $width)}]
    }
    return $strongest
}

# Node of one net in the deck
proc node {instance pin net held} {
    if {$net eq ""} {
        return open_${instance}_$pin
    }
    if {$net in $held} {
        return vpwr
    }
    return $net
}

proc path_deck {design stages held netlists corner} {
    set info [char::corner_info $corner]
    set vdd [dict get $info vdd]
    set slew [expr {[middle [dict get $info slews]] * 1e-9}]
    lassign [path_timing $stages $netlists $corner] length window step
    set start $length
    set second [expr {$start + $window}]
    set stop [expr {$second + $window}]
    set module [dict get $design module]

    # The header's include names one cell, so every cell is included here
    set first [lindex [dict keys $netlists] 0]
    set lines {}
    foreach line [char::header "$module at $corner" $first $corner] {
        if {[string match ".include *" $line]} {
            continue
        }
        lappend lines [string map {char/run.tcl tests/path_check.tcl} $line]
    }
    dict for {cell netlist} $netlists {
        lappend lines ".include \"[dict get $netlist path]\""
    }

    # Gear integration, as in the characteriser
    lappend lines ".option method=gear"

    # Input edges of the characteriser's measured shape
    set rise [char::edge_points $corner rise $start $slew $vdd]
    set fall [char::edge_points $corner fall $second $slew $vdd]
    lappend lines "V$::path_input $::path_input 0 pwl(0 0 [join $rise] [join $fall])"

    # Cells, rails tied as the tap cell ties them
    foreach instance [dict get $design instances] {
        lassign $instance name cell pins
        set map [dict map {pin net} $pins {node $name $pin $net $held}]
        set nodes [char::nodes [dict get $netlists $cell data] $cell $map]
        lappend lines "X$name [join $nodes] $cell"
    }

    # Stage delays and output slews
    set half [expr {$vdd / 2.0}]
    set low [expr {$vdd * 0.2}]
    set high [expr {$vdd * 0.8}]
    lappend lines ".control"
    lappend lines "tran [format %.4g [expr {$stop / 2000}]] [format %.6g $stop] 0 [format %.4g $step]"
    set keys {}
    foreach edge {rise fall} from [list $start $second] {
        set td [format %.6g $from]
        set in_edge $edge
        foreach stage $stages out_edge [stage_edges $stages $edge] {
            set name [dict get $stage instance]
            set in v([dict get $stage input])
            set out v([dict get $stage net])
            lappend lines "meas tran d_${name}_$out_edge trig $in val=$half td=$td $in_edge=1 targ $out val=$half td=$td $out_edge=1"
            if {$out_edge eq "rise"} {
                lappend lines "meas tran s_${name}_$out_edge trig $out val=$low td=$td rise=1 targ $out val=$high td=$td rise=1"
            } else {
                lappend lines "meas tran s_${name}_$out_edge trig $out val=$high td=$td fall=1 targ $out val=$low td=$td fall=1"
            }
            lappend lines "echo \"delay $name/$out_edge \$&d_${name}_$out_edge \$&s_${name}_$out_edge\""
            lappend keys $name/$out_edge
            set in_edge $out_edge
        }
    }
    lappend lines ".endc" ".end"
    return [list [join $lines \n]\n $keys]
}

# Plans one corner's run in the pool; results.txt is written when it ends
proc plan_simulation {netlist corner folder extracted} {
    set design [read_verilog $netlist]
    lassign [trace_path $design] stages held
    char::corner_info $corner
    set netlists [cell_netlists $design $extracted]
    lassign [path_deck $design $stages $held $netlists $corner] deck keys
    pool::add $folder $deck [list simulation_done $netlist $design $stages $corner $keys]
}

proc simulation_done {netlist design stages corner keys folder} {
    set found [char::results [file join $folder ngspice.log] delay $keys 2]
    set slew [middle [dict get [char::corner_info $corner] slews]]
    set lines [list "# results.txt, written by tests/path_check.tcl simulate" \
        [list netlist [file normalize $netlist]] \
        [list design [dict get $design module]] \
        [list corner $corner] \
        [list slew $slew]]
    foreach edge {rise fall} {
        foreach stage $stages out_edge [stage_edges $stages $edge] {
            set name [dict get $stage instance]
            lassign [dict get $found $name/$out_edge] delay output_slew
            lappend lines [list stage $name [dict get $stage cell] [dict get $stage pin] \
                [dict get $stage fanout] [dict get $stage port] $edge $out_edge \
                [format %.6g [expr {$delay * 1e9}]] [format %.6g [expr {$output_slew * 1e9}]]]
        }
    }
    tests::write_text [file join $folder results.txt] [join $lines \n]\n
}

# Waits for the pool; any failed run fails the step
proc wait_simulations {} {
    pool::wait
    if {[dict size $::failures]} {
        set messages [concat {*}[dict values $::failures]]
        char::fail [join $messages "\npath_check: "]
    }
}

# ------------------------------------------------------------------------
# OpenSTA
# ------------------------------------------------------------------------

# Writes the OpenSTA script beside the report and runs it. Warnings count
# as failures, since a warned link or Liberty may time another netlist.
proc run_sta {netlist liberty corner outfile} {
    if {![file readable $liberty]} {
        char::fail "cannot read Liberty file $liberty"
    }
    set design [read_verilog $netlist]
    lassign [trace_path $design] stages held
    set slew [middle [dict get [char::corner_info $corner] slews]]
    set fields {input_pins slew cap fanout}
    set report "-unconstrained -to \[get_ports $::path_output\] -fields {$fields} -digits 4"

    set lines [list "# OpenSTA script, written by tests/path_check.tcl sta" \
        "proc stop {message} {" \
        "    puts \"path_check: OpenSTA: \$message\"" \
        "    exit 1" \
        "}" \
        "if {\[catch {" \
        "    read_liberty [list [file normalize $liberty]]" \
        "    read_verilog [list [file normalize $netlist]]" \
        "    link_design [dict get $design module]" \
        "    set_input_transition $slew \[get_ports $::path_input\]"]
    foreach port $held {
        lappend lines "    set_case_analysis 1 \[get_ports $port\]"
    }
    lappend lines \
        "    set_load 0 \[get_ports $::path_output\]" \
        "    puts \"library \[get_full_name \[get_libs *\]\]\"" \
        "    report_units" \
        "    report_checks -rise_from \[get_ports $::path_input\] $report" \
        "    report_checks -fall_from \[get_ports $::path_input\] $report" \
        "} message\]} {" \
        "    stop \$message" \
        "}"
    set script [file rootname $outfile].tcl
    file mkdir [file dirname $outfile]
    tests::write_text $script [join $lines \n]\n

    set status [catch {exec sta -no_init -no_splash -exit $script 2>@1} output]
    foreach line [split $output \n] {
        if {[regexp {^(Error|Warning)} $line] || [string match "path_check: *" $line]} {
            char::fail "OpenSTA on $liberty: [string trim $line]"
        }
    }
    if {$status} {
        char::fail "OpenSTA on $liberty failed: [lindex [split $output \n] end]"
    }
    tests::write_text $outfile $output\n
}

# ------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------

# Stage lines of a results file: dict instance/edge -> dict
proc read_results {path} {
    if {![file readable $path]} {
        char::fail "cannot read ngspice results $path"
    }
    set result [dict create stages {}]
    set number 0
    foreach line [split [tests::read_text $path] \n] {
        incr number
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count]} {
            char::fail "$path:$number: cannot read '$line'"
        }
        set word [lindex $line 0]
        switch -- $word {
            netlist - design - corner - slew {
                if {$count != 2} {
                    char::fail "$path:$number: '$word' takes one value: '$line'"
                }
                dict set result $word [lindex $line 1]
            }
            stage {
                if {$count != 10} {
                    char::fail "$path:$number: 'stage' takes nine values: '$line'"
                }
                lassign $line - name cell pin fanout port in_edge out_edge delay slew
                foreach edge [list $in_edge $out_edge] {
                    if {$edge ni {rise fall}} {
                        char::fail "$path:$number: edge '$edge' is neither rise nor fall"
                    }
                }
                foreach value [list $fanout $port $delay $slew] {
                    if {![char::is_number $value]} {
                        char::fail "$path:$number: '$value' is not a number"
                    }
                }
                if {[dict exists $result stages $name/$out_edge]} {
                    char::fail "$path:$number: a second $out_edge of $name"
                }
                dict set result stages $name/$out_edge [dict create instance $name cell $cell \
                    pin $pin fanout $fanout port $port in_edge $in_edge out_edge $out_edge \
                    delay $delay slew $slew]
            }
            default {
                char::fail "$path:$number: unknown line '$line'"
            }
        }
    }
    foreach word {netlist design corner slew} {
        if {![dict exists $result $word]} {
            char::fail "$path has no '$word' line"
        }
    }
    if {[dict size [dict get $result stages]] == 0} {
        char::fail "$path holds no stage"
    }
    return $result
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

# Reads the report into a dict: library, units, and paths, each start
# edge -> list of stages {instance cell pin edge delay slew fanout}
proc read_report {path} {
    if {![file readable $path]} {
        char::fail "cannot read OpenSTA report $path"
    }
    set columns {Fanout Cap Slew Delay Time Description}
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
                } elseif {$trimmed eq "Startpoint: $::path_input (input port)"} {
                    set state endpoint
                } elseif {$trimmed eq "No paths found."} {
                    char::fail "$where: OpenSTA found no path from $::path_input to $::path_output"
                } else {
                    char::fail "$where: cannot read '$line'"
                }
            }
            endpoint {
                if {$trimmed ne "Endpoint: $::path_output (output port)"} {
                    char::fail "$where: the path does not end at output port $::path_output: '$line'"
                }
                set state group
            }
            group {
                if {$trimmed ne "Path Group: unconstrained"} {
                    char::fail "$where: cannot read '$line'"
                }
                set state type
            }
            type {
                if {$trimmed ne "Path Type: max"} {
                    char::fail "$where: cannot read '$line'"
                }
                set state blank
            }
            blank {
                if {$trimmed ne ""} {
                    char::fail "$where: cannot read '$line'"
                }
                set state columns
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
                    char::fail "$where: a second path from a $start of $::path_input"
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
                        char::fail "$where: the path stops before output port $::path_output"
                    }
                    if {abs($arrival - $time) > [slack $time]} {
                        char::fail "$where: arrival $arrival is not the last time $time"
                    }
                    dict set result paths $start $stages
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
                    if {$point eq $::path_input && $owner eq $::path_input && $previous eq ""} {
                        if {$marker ne $edge || $delay != 0} {
                            char::fail "$where: port $::path_input moves at '$line'"
                        }
                    } elseif {[regexp {^(\w+)/(\w+)$} $point -> instance output] && $previous eq "load"} {
                        if {$instance ne [lindex $load 0] || $owner ne [lindex $load 2]} {
                            char::fail "$where: $point follows [lindex $load 0]/[lindex $load 1]"
                        }
                        lappend stages [dict create instance $instance cell $owner \
                            pin [lindex $load 1] edge [edge_name $marker] delay $delay \
                            slew $slew fanout $fanout]
                    } else {
                        char::fail "$where: cannot place '$line' in the path"
                    }
                    set edge $marker
                    set previous driver
                } elseif {[llength $numbers] == 3} {

                    # A load on an ideal wire: no delay, no change of edge
                    if {$previous ne "driver"} {
                        char::fail "$where: cannot place '$line' in the path"
                    }
                    if {$marker ne $edge} {
                        char::fail "$where: the edge turns on a wire at '$line'"
                    }
                    if {$delay != 0} {
                        char::fail "$where: the wire to $point has a delay of $delay"
                    }
                    if {$point eq $::path_output && $owner eq $::path_output} {
                        set previous port
                    } elseif {[regexp {^(\w+)/(\w+)$} $point -> instance pin]} {
                        set load [list $instance $pin $owner]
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
            unconstrained {
                if {$trimmed ne "(Path is unconstrained)"} {
                    char::fail "$where: cannot read '$line'"
                }
                set state top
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
            char::fail "$path is truncated: it holds no path from a $start of $::path_input"
        }
    }
    return $result
}

# Prints one line per stage and edge; returns the count beyond the bound
proc compare {results_path report_path} {
    set results [read_results $results_path]
    set report [read_report $report_path]
    set corner [dict get $results corner]
    set library [dict get $report library]
    if {![string match *__$corner $library]} {
        char::fail "$report_path times library $library, not one of corner $corner as $results_path"
    }

    # Every reported stage against its simulated edge
    set rows {}
    set seen {}
    foreach start {rise fall} {
        foreach stage [dict get $report paths $start] {
            set name [dict get $stage instance]
            set edge [dict get $stage edge]
            set key $name/$edge
            if {![dict exists $results stages $key]} {
                char::fail "$name $edge of OpenSTA's path from a $start of $::path_input is missing from the ngspice results"
            }
            set simulated [dict get $results stages $key]
            if {[dict get $simulated in_edge] ne $start} {
                char::fail "$name: OpenSTA gives a $edge on a $start of $::path_input, ngspice a [other_edge $edge]"
            }
            foreach field {cell pin} {
                if {[dict get $simulated $field] ne [dict get $stage $field]} {
                    char::fail "$name: the $field is [dict get $stage $field] in OpenSTA and [dict get $simulated $field] in ngspice"
                }
            }
            set fanout [expr {[dict get $simulated fanout] + [dict get $simulated port]}]
            if {[dict get $stage fanout] != $fanout} {
                char::fail "$name: OpenSTA gives a fanout of [dict get $stage fanout], the netlist $fanout"
            }
            if {$key in $seen} {
                char::fail "$name $edge appears twice in $report_path"
            }
            lappend seen $key
            lappend rows [list $simulated $stage]
        }
    }
    foreach key [dict keys [dict get $results stages]] {
        if {$key ni $seen} {
            char::fail "[string map {/ " "} $key] of the ngspice results is missing from $report_path"
        }
    }

    # One line per stage and edge
    set misses 0
    puts [format "%-13s %-8s %-10s %-3s %6s %-4s %11s %11s %8s %11s %11s" \
        corner instance cell pin fanout edge "ngspice ns" "sta ns" "error %" \
        "slew ngspice" "slew sta"]
    foreach row $rows {
        lassign $row simulated stage
        set measured [dict get $simulated delay]
        set timed [dict get $stage delay]
        if {$measured <= 0} {
            char::fail "[dict get $simulated instance]: ngspice delay $measured ns is not positive"
        }
        set error [expr {($timed - $measured) / $measured * 100}]
        set verdict ok
        if {abs($error) > $::bound} {
            set verdict FAIL
            incr misses
        }
        puts [format "%-13s %-8s %-10s %-3s %6d %-4s %11.4f %11.4f %+8.2f %11.4f %11.4f  %s" \
            $corner [dict get $simulated instance] [dict get $simulated cell] \
            [dict get $simulated pin] [dict get $simulated fanout] [dict get $stage edge] \
            $measured $timed $error [dict get $simulated slew] [dict get $stage slew] $verdict]
    }
    puts "path_check: [dict get $results design] at $corner, [llength $rows] stage edges, $misses beyond $::bound %"
    return $misses
}

# ------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------

# Corner of a Liberty file, from its library name
proc liberty_corner {liberty} {
    if {![file readable $liberty]} {
        char::fail "cannot read Liberty file $liberty"
    }
    if {![regexp {library\s*\(\s*"?[^"\s)]*__([^"\s)]+)"?\s*\)} [tests::read_text $liberty] -> corner]} {
        char::fail "$liberty: no library name ending in __CORNER"
    }
    char::corner_info $corner
    return $corner
}

proc main {arguments} {
    set mode [lindex $arguments 0]
    set arguments [lrange $arguments 1 end]
    switch -- $mode {
        simulate {
            if {[llength $arguments] ni {3 4}} {
                usage
            }
            lassign $arguments netlist corner folder extracted
            if {$extracted eq ""} {
                set extracted [file join $::root build extracted]
            }

            # The pool empties the folder before the run
            plan_simulation $netlist $corner $folder $extracted
            wait_simulations
            puts "path_check: simulated $netlist at $corner into $folder/results.txt"
            return 0
        }
        sta {
            if {[llength $arguments] != 4} {
                usage
            }
            lassign $arguments netlist liberty corner outfile
            run_sta $netlist $liberty $corner $outfile
            puts "path_check: OpenSTA report of $liberty in $outfile"
            return 0
        }
        compare {
            if {[llength $arguments] != 2} {
                usage
            }
            return [expr {[compare {*}$arguments] > 0}]
        }
        run {
            if {[llength $arguments] < 3} {
                usage
            }
            set arguments [lassign $arguments netlist folder]
            set corners {}
            foreach liberty $arguments {
                lappend corners [liberty_corner $liberty]
            }
            if {[llength [lsort -unique $corners]] != [llength $corners]} {
                char::fail "two Liberty files of one corner: $corners"
            }

            # Both corners' ngspice runs at once
            pool::workers_from_env
            foreach corner $corners {
                plan_simulation $netlist $corner [file join $folder $corner] \
                    [file join $::root build extracted]
            }
            wait_simulations

            set status 0
            foreach corner $corners liberty $arguments {
                set report [file join $folder $corner sta.txt]
                if {[catch {
                    run_sta $netlist $liberty $corner $report
                    compare [file join $folder $corner results.txt] $report
                } misses options]} {
                    set misses [char::reason $misses $options]
                    puts "path_check: $corner cannot be judged: $misses"
                    set status 2
                } elseif {$misses > 0 && $status == 0} {
                    set status 1
                }
            }
            return $status
        }
        default {
            usage
        }
    }
}

if {[catch {main $argv} status options]} {
    set status [char::reason $status $options]
    puts "path_check: $status"
    exit 2
}
exit $status
