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
source [file join $root char paths.tcl]

# The path runs from port in to port out. The other input ports are held
# as char/paths.tcl gives, in ngspice by a rail and in OpenSTA by case
# analysis, and a wire file beside the netlist adds its nets' capacitance
# to both.
set path_input  $paths::input
set path_output $paths::output
set bound       5.0

# The maximum step is this share of the quickest stage's estimated delay,
# by corner. The estimate lies further below the real delays at ss, so ss
# takes the larger share. Against 0.1, no stage delay of the judged paths
# moved by more than 0.15 % at tt or 0.08 % at ss, and the runs take about
# half the time.
set step_share  {tt_025C_0v50 0.3 ss_n40C_0v50 0.6}

proc usage {} {
    puts stderr "usage: tclsh tests/path_check.tcl simulate NETLIST.v CORNER OUTFOLDER \[EXTRACTED\]"
    puts stderr "       tclsh tests/path_check.tcl sta NETLIST.v LIBERTY CORNER OUTFILE"
    puts stderr "       tclsh tests/path_check.tcl compare RESULTS REPORT"
    puts stderr "       tclsh tests/path_check.tcl run NETLIST.v OUTFOLDER LIBERTY..."
    puts stderr "       tclsh tests/path_check.tcl paths OUTFOLDER NETLIST.v... --liberty LIBERTY..."
    exit 2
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

proc path_deck {design stages held wires netlists corner} {
    set vdd [dict get [char::corner_info $corner] vdd]
    set data [dict map {cell netlist} $netlists {dict get $netlist data}]
    if {![dict exists $::step_share $corner]} {
        char::fail "tests/path_check.tcl gives no step share for $corner"
    }
    lassign [deck_timing $stages $data $wires $corner [dict get $::step_share $corner]] start second stop step
    set paths [dict map {cell netlist} $netlists {dict get $netlist path}]
    set lines [deck_header "[dict get $design module] at $corner" $corner path_check $paths]
    lappend lines [input_source $::path_input $::path_input $corner $start $second]

    # Cells, rails tied as the tap cell ties them
    foreach instance [dict get $design instances] {
        lassign $instance name cell pins
        set map [dict map {pin net} $pins {paths::node $name $pin $net $held}]
        set nodes [char::nodes [dict get $netlists $cell data] $cell $map]
        lappend lines "X$name [join $nodes] $cell"
    }

    # Wires
    set index 0
    dict for {net farads} $wires {
        incr index
        lappend lines [format "Cwire%d %s 0 %.6g" $index [paths::node wire - $net $held] $farads]
    }

    # Stage delays and output slews
    lappend lines {*}[deck_control $stop $step]
    set keys {}
    foreach edge {rise fall} from [list $start $second] {
        set td [format %.6g $from]
        set in_edge $edge
        foreach stage $stages out_edge [paths::stage_edges $stages $edge] {
            set name [dict get $stage instance]
            lappend lines {*}[edge_measures $name/$out_edge ${name}_$out_edge \
                v([dict get $stage input]) $in_edge v([dict get $stage net]) $out_edge $td $vdd]
            lappend keys $name/$out_edge
            set in_edge $out_edge
        }
    }
    lappend lines ".endc" ".end"
    return [list [join $lines \n]\n $keys [expr {$stop / $step}]]
}

# One corner's run as a job {cost folder deck script} for the pool, whose
# script writes results.txt. The cost is the deck's count of maximum steps
# times its transistors, since the maximum step sets every time point.
proc plan_simulation {netlist corner folder extracted} {
    set design [paths::read_verilog $netlist]
    lassign [paths::trace $design] stages held
    set wires [paths::read_caps $netlist $design]
    char::corner_info $corner
    set netlists [cell_netlists $design $extracted]
    lassign [path_deck $design $stages $held $wires $netlists $corner] deck keys steps
    set devices 0
    foreach instance [dict get $design instances] {
        incr devices [llength [dict get $netlists [lindex $instance 1] data devices]]
    }
    set cost [expr {$steps * $devices}]
    return [list $cost $folder $deck [list simulation_done $netlist $design $stages $corner $keys]]
}

# Queues the jobs, the costliest first, so that no long run starts last
proc queue_jobs {jobs} {
    foreach job [lsort -real -decreasing -index 0 $jobs] {
        pool::add {*}[lrange $job 1 end]
    }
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
        foreach stage $stages out_edge [paths::stage_edges $stages $edge] {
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

# OpenSTA on the path, the held ports by case analysis and each wire as
# a load on its net
proc run_sta {netlist liberty corner outfile} {
    liberty_check $liberty
    set design [paths::read_verilog $netlist]
    lassign [paths::trace $design] stages held
    set wires [paths::read_caps $netlist $design]
    set slew [middle [dict get [char::corner_info $corner] slews]]
    set input "\[get_ports $::path_input\]"
    set output "\[get_ports $::path_output\]"
    set setup [list "    set_input_transition $slew $input"]
    dict for {port level} $held {
        lappend setup "    set_case_analysis $level \[get_ports $port\]"
    }
    dict for {net farads} $wires {
        lappend setup [format "    set_load %.6g \[get_nets %s\]" [expr {$farads * 1e12}] $net]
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

# Paths {netlist folder} at the corners of the Liberty files: every ngspice
# run in one pool, then OpenSTA and the comparison path by path. A path
# that cannot be judged leaves the others judged. Returns 2 when a path
# cannot be judged, else 1 when a stage edge is beyond the bound.
proc run_paths {paths liberties} {
    set corners [liberty_corners $liberties]
    pool::workers_from_env
    set jobs {}
    set broken [dict create]
    foreach pair $paths {
        lassign $pair netlist folder
        if {[catch {
            set planned {}
            foreach corner $corners {
                lappend planned [plan_simulation $netlist $corner [file join $folder $corner] \
                    [file join $::root build extracted]]
            }
            lappend jobs {*}$planned
        } message options]} {
            dict set broken $folder [char::reason $message $options]
        }
    }
    queue_jobs $jobs
    pool::wait

    # Each path at each corner
    set status 0
    set beyond 0
    foreach pair $paths {
        lassign $pair netlist folder
        if {[llength $paths] > 1} {
            puts "path_check: path [file rootname [file tail $netlist]] of $netlist"
        }
        if {![dict exists $broken $folder] && [dict exists $::failures $folder]} {
            dict set broken $folder [join [dict get $::failures $folder] "\npath_check: "]
        }
        if {[dict exists $broken $folder]} {
            puts "path_check: [dict get $broken $folder]"
            puts "path_check: $netlist cannot be judged"
            set status 2
            continue
        }
        foreach corner $corners liberty $liberties {
            set report [file join $folder $corner sta.txt]
            if {[catch {
                run_sta $netlist $liberty $corner $report
                compare [file join $folder $corner results.txt] $report
            } misses options]} {
                set misses [char::reason $misses $options]
                puts "path_check: $corner cannot be judged: $misses"
                set status 2
            } else {
                incr beyond $misses
            }
        }
    }
    if {[llength $paths] > 1} {
        puts "path_check: [llength $paths] paths at [join $corners " and "], $beyond stage edges beyond $::bound %"
    }
    if {$beyond > 0 && $status == 0} {
        set status 1
    }
    return $status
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
            queue_jobs [list [plan_simulation $netlist $corner $folder $extracted]]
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
            set liberties [lassign $arguments netlist folder]
            return [run_paths [list [list $netlist $folder]] $liberties]
        }
        paths {
            set netlists {}
            set liberties {}
            set words [lassign $arguments folder]
            for {set k 0} {$k < [llength $words]} {incr k} {
                set word [lindex $words $k]
                if {$word eq "--liberty" && $k + 1 < [llength $words]} {
                    lappend liberties [lindex $words [incr k]]
                } elseif {[string match -* $word]} {
                    usage
                } else {
                    lappend netlists $word
                }
            }
            if {$folder eq "" || $netlists eq "" || $liberties eq ""} {
                usage
            }
            set paths {}
            set names {}
            foreach netlist $netlists {
                set name [file rootname [file tail $netlist]]
                if {$name in $names} {
                    char::fail "two paths are named $name"
                }
                lappend names $name
                lappend paths [list $netlist [file join $folder $name]]
            }
            return [run_paths $paths $liberties]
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
