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
source [file join $root tests path_lib.tcl]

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
    set vdd [dict get [char::corner_info $corner] vdd]
    set data [dict map {cell netlist} $netlists {dict get $netlist data}]
    lassign [deck_timing $stages $data {} $corner $::step_share] start second stop step
    set paths [dict map {cell netlist} $netlists {dict get $netlist path}]
    set lines [deck_header "[dict get $design module] at $corner" $corner path_check $paths]
    lappend lines [input_source $::path_input $::path_input $corner $start $second]

    # Cells, rails tied as the tap cell ties them
    foreach instance [dict get $design instances] {
        lassign $instance name cell pins
        set map [dict map {pin net} $pins {node $name $pin $net $held}]
        set nodes [char::nodes [dict get $netlists $cell data] $cell $map]
        lappend lines "X$name [join $nodes] $cell"
    }

    # Stage delays and output slews
    lappend lines {*}[deck_control $stop $step]
    set keys {}
    foreach edge {rise fall} from [list $start $second] {
        set td [format %.6g $from]
        set in_edge $edge
        foreach stage $stages out_edge [stage_edges $stages $edge] {
            set name [dict get $stage instance]
            lappend lines {*}[edge_measures $name/$out_edge ${name}_$out_edge \
                v([dict get $stage input]) $in_edge v([dict get $stage net]) $out_edge $td $vdd]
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

# ------------------------------------------------------------------------
# OpenSTA
# ------------------------------------------------------------------------

# OpenSTA on the path, the held ports at 1 by case analysis
proc run_sta {netlist liberty corner outfile} {
    liberty_check $liberty
    set design [read_verilog $netlist]
    lassign [trace_path $design] stages held
    set slew [middle [dict get [char::corner_info $corner] slews]]
    set input "\[get_ports $::path_input\]"
    set output "\[get_ports $::path_output\]"
    set setup [list "    set_input_transition $slew $input"]
    foreach port $held {
        lappend setup "    set_case_analysis 1 \[get_ports $port\]"
    }
    set lines [sta_script path_check $liberty $netlist [dict get $design module] {} $setup $input $output]
    sta_run path_check $liberty $lines $outfile
}

# ------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------

# Results file: netlist, design, corner, slew and stages, each
# instance/edge -> dict
proc read_results {path} {
    set result [read_results_file $path {netlist design corner slew} stage_line [dict create stages {}]]
    if {[dict size [dict get $result stages]] == 0} {
        char::fail "$path holds no stage"
    }
    return $result
}

proc stage_line {where line count result} {
    set word [lindex $line 0]
    if {$word ne "stage"} {
        char::fail "$where: unknown line '$line'"
    }
    if {$count != 10} {
        char::fail "$where: 'stage' takes nine values: '$line'"
    }
    lassign $line - name cell pin fanout port in_edge out_edge delay slew
    edge_check $where [list $in_edge $out_edge]
    number_check $where [list $fanout $port $delay $slew]
    if {[dict exists $result stages $name/$out_edge]} {
        char::fail "$where: a second $out_edge of $name"
    }
    dict set result stages $name/$out_edge [dict create instance $name cell $cell \
        pin $pin fanout $fanout port $port in_edge $in_edge out_edge $out_edge \
        delay $delay slew $slew]
    return $result
}

# Prints one line per stage and edge; returns the count beyond the bound
proc compare {results_path report_path} {
    set results [read_results $results_path]
    set report [read_report $report_path $::path_input $::path_output {\w+} 1]
    set corner [report_corner $results $results_path $report $report_path]

    # Every reported stage against its simulated edge
    set rows {}
    set seen {}
    foreach start {rise fall} {
        foreach stage [lindex [dict get $report paths $start] 1] {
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
            wait_simulations path_check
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
            set corners [liberty_corners $arguments]

            # Both corners' ngspice runs at once
            pool::workers_from_env
            foreach corner $corners {
                plan_simulation $netlist $corner [file join $folder $corner] \
                    [file join $::root build extracted]
            }
            wait_simulations path_check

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
