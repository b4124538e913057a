#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# edge.tcl   input edge rows chosen from the library's own paths
# ------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join [file dirname [file normalize [info script]]] pool.tcl]
source [file join [file dirname [file normalize [info script]]] paths.tcl]

proc usage {} {
    puts stderr "usage: tclsh char/edge.tcl OUTPUT \[--corner CORNER\]..."
    exit 2
}

# Paths whose stage-input edges choose the rows, in char/paths
set population {mixed cells carry}

# Each path is driven by a straight ramp at the middle slew through two
# eg_inv_1 at a fanout of four, so that no row feeds back into its own
# choice and the first stage still takes an edge that a cell made, near
# the middle slew as in the whole-path test. The first stage's input is
# not one of the path's edges.
set ramp_share  0.6
set prefix      2
set fanout      4

# A bench reads only the 50 % crossings of one stage, so it takes this
# share of the characteriser's settling window of 20 x C x VDD / I. The
# paths keep the whole window, because the last stages' edges must reach
# 99.9 % of the swing. The maximum step is step_share of the corner's
# shortest table slew in the paths, and of the shortest input slew in a
# bench.
set window_share 0.3
set step_share   0.05

# Near threshold the extremes of a row set its worst error, and many
# candidates come within a fraction of a point of the least worst, so of
# those within this many points the one with the least mean error is kept
set worst_margin 0.5

# Every edge of a row is judged, but a row of more edges than quartiles
# offers as candidates only its edges at these shares of the order by
# tail, beside the two means, to bound the benches' copies
set quartiles    {0.25 0.5 0.75}

# ------------------------------------------------------------------------
# Population: stage-input edges of the paths
# ------------------------------------------------------------------------

proc read_path {name} {
    set netlist [file join $char::root char paths $name.v]
    set design [paths::read_verilog $netlist]
    lassign [paths::trace $design] stages held
    set wires [paths::read_caps $netlist $design]
    set netlists [dict create]
    foreach instance [dict get $design instances] {
        set cell [lindex $instance 1]
        if {![dict exists $netlists $cell]} {
            dict set netlists $cell [char::read_netlist \
                [file join $char::root build extracted $cell.spice] $cell]
        }
    }
    return [dict create name $name netlist $netlist design $design stages $stages \
        held $held wires $wires netlists $netlists]
}

proc deck_header {title corner cells} {
    set lines {}
    foreach line [char::header $title [lindex $cells 0] $corner] {
        if {![string match ".include *" $line]} {
            lappend lines [string map [list char/run.tcl char/edge.tcl] $line]
        }
    }
    foreach cell $cells {
        lappend lines ".include \"[file join $char::root build extracted $cell.spice]\""
    }
    lappend lines ".option method=gear"
    return $lines
}

# The path behind the ramp and its inverters. For each edge at the input, every
# stage after the first gives "cross KEY" with its input's crossings of
# the edge levels and "delay KEY" with its own delay, KEY being
# INSTANCE/EDGE by the edge of the stage's input.
proc population_deck {path corner} {
    set info [char::corner_info $corner]
    set vdd [dict get $info vdd]
    set slews [dict get $info slews]
    set slew [expr {[lindex $slews [expr {[llength $slews] / 2}]] * 1e-9}]
    set stages [dict get $path stages]
    set held [dict get $path held]
    set timed $stages
    set netlists [dict get $path netlists]
    dict set netlists $char::driver [char::read_netlist \
        [file join $char::root build extracted $char::driver.spice] $char::driver]
    for {set k 1} {$k <= $::prefix} {incr k} {
        lappend timed [dict create cell $char::driver output Y net prefix$k fanout $::fanout]
    }
    lassign [paths::settle_window $timed $netlists [dict get $path wires] $corner] window
    set ramp [expr {$slew / $::ramp_share}]
    set window [expr {$window + $ramp}]
    set start $ramp
    set second [expr {$start + $window}]
    set stop [expr {$second + $window}]
    set step [expr {[lindex $slews 0] * 1e-9 * $::step_share}]

    set design [dict get $path design]
    set cells [lsort -unique [concat [dict keys [dict get $path netlists]] [list $char::driver]]]
    set lines [deck_header "[dict get $path name] path at $corner" $corner $cells]
    lappend lines [format "Vin prefix0 0 pwl(0 0 %.6g 0 %.6g {vdd} %.6g {vdd} %.6g 0)" \
        $start [expr {$start + $ramp}] $second [expr {$second + $ramp}]]
    set driver [dict get $netlists $char::driver]
    for {set k 1} {$k <= $::prefix} {incr k} {
        set node [expr {$k == $::prefix ? $paths::input : "prefix$k"}]
        lappend lines [char::driver_line Xprefix$k prefix[expr {$k - 1}] $node $driver]
        for {set load 1} {$load < $::fanout} {incr load} {
            lappend lines [char::driver_line Xprefix${k}_load$load $node prefix${k}_open$load $driver]
        }
    }
    foreach instance [dict get $design instances] {
        lassign $instance name cell pins
        set map [dict map {pin net} $pins {paths::node $name $pin $net $held}]
        lappend lines "X$name [join [char::nodes [dict get $path netlists $cell] $cell $map]] $cell"
    }
    set index 0
    dict for {net farads} [dict get $path wires] {
        incr index
        lappend lines [format "Cwire%d %s 0 %.6g" $index [paths::node wire - $net $held] $farads]
    }

    lappend lines ".control" [format "tran %.4g %.6g 0 %.4g" [expr {$stop / 2000}] $stop $step]
    set half [expr {$vdd / 2.0}]
    set keys {}
    foreach edge {rise fall} from [list $start $second] {
        set td [format %.6g $from]
        set edges [paths::stage_edges $stages $edge]
        for {set k 1} {$k < [llength $stages]} {incr k} {
            set stage [lindex $stages $k]
            set in_edge [lindex $edges [expr {$k - 1}]]
            set out_edge [lindex $edges $k]
            set name [dict get $stage instance]
            set key $name/$in_edge
            set in v([dict get $stage input])
            set names {}
            set level_index 0
            foreach level $char::edge_levels {
                set value [expr {$in_edge eq "rise" ? $level : 1.0 - $level}]
                lappend lines [format "meas tran c_%s_%s_%d when %s=%.6g %s=1 td=%s" \
                    $name $in_edge $level_index $in [expr {$value * $vdd}] $in_edge $td]
                lappend names "\$&c_${name}_${in_edge}_$level_index"
                incr level_index
            }
            lappend lines "echo \"cross $key [join $names]\""
            lappend lines "meas tran d_${name}_$in_edge trig $in val=$half td=$td $in_edge=1\
                targ v([dict get $stage net]) val=$half td=$td $out_edge=1"
            lappend lines "echo \"delay $key \$&d_${name}_$in_edge\""
            lappend keys $key
        }
    }
    set nets [lmap stage [lrange $stages 1 end] {format v(%s) [dict get $stage input]}]
    lappend lines "set wr_singlescale" "set wr_vecnames" "wrdata waves.txt [join $nets]"
    lappend lines ".endc" ".end"
    return [list [join $lines \n]\n $keys]
}

# Records every stage-input edge of one path at one corner
proc population_done {path corner keys folder} {
    set log [file join $folder ngspice.log]
    set crossings [char::results $log cross $keys [llength $char::edge_levels]]
    set delays [char::results $log delay $keys 1]
    set stages [dict get $path stages]
    foreach key $keys {
        lassign [split $key /] name edge
        set index 0
        while {[dict get [lindex $stages $index] instance] ne $name} {
            incr index
        }
        set stage [lindex $stages $index]
        set driver [lindex $stages [expr {$index - 1}]]
        set times [dict get $crossings $key]
        set shape [char::normalise_edge "[dict get $path name] $key at $corner" $times]
        set unit [expr {[char::shape_time $char::edge_shares $times 0.8]
                        - [char::shape_time $char::edge_shares $times 0.2]}]
        set net [dict get $stage input]
        set wires [dict get $path wires]
        dict set ::edges $corner $edge [dict get $path name]/$name [dict create \
            path [dict get $path name] stage $stage driver $driver \
            fanout [dict get $driver fanout] \
            wire [expr {[dict exists $wires $net] ? [dict get $wires $net] : 0.0}] \
            slew $unit shape $shape delay [lindex [dict get $delays $key] 0]]
    }
}

# ------------------------------------------------------------------------
# Benches: one stage driven by its own edge and by candidate rows
# ------------------------------------------------------------------------

# PWL points of one edge of a shape, scaled to slew (s), from start
proc shape_points {shape edge start slew vdd} {
    set points {}
    foreach share $char::edge_shares time $shape {
        set level [expr {$edge eq "rise" ? $share : 1.0 - $share}]
        lappend points [format %.9g [expr {$start + $time * $slew}]] [format %.6g [expr {$level * $vdd}]]
    }
    return $points
}

# Copies of one stage with the cells on its outputs, each copy driven by
# its own pair of shapes. copies is a list of {rise fall}, each shape a
# list of times; slews is {rise fall} in s. "bench J RISE FALL" gives copy
# J's delays for a rising and a falling input.
proc bench_deck {path stage corner copies slews} {
    set info [char::corner_info $corner]
    set vdd [dict get $info vdd]
    set half [expr {$vdd / 2.0}]
    set design [dict get $path design]
    set held [dict get $path held]
    set name [dict get $stage instance]
    set cell [dict get $stage cell]
    set pins [lindex [lsearch -inline -index 0 [dict get $design instances] $name] 2]

    # The stage's outputs and the cells that they drive
    set outputs [dict keys [dict get [char::cell_info $cell] outputs]]
    set loads {}
    foreach output $outputs {
        set net [dict get $pins $output]
        if {$net ne ""} {
            lappend loads {*}[paths::loads_of $design $net]
        }
    }
    set cells [lsort -unique [concat [list $cell] [lmap load $loads {lindex $load 1}]]]

    set window_stage [dict replace $stage fanout [llength $loads]]
    lassign [paths::settle_window [list $window_stage] [dict get $path netlists] \
        [dict get $path wires] $corner] window
    set length 0.0
    foreach copy $copies {
        foreach shape $copy slew $slews {
            set length [expr {max($length, [lindex $shape end] * $slew)}]
        }
    }
    set window [expr {$window * $::window_share}]
    set start $length
    set second [expr {$start + $window + $length}]
    set stop [expr {$second + $window + $length}]
    set step [expr {min([lindex $slews 0], [lindex $slews 1]) * $::step_share}]

    set lines [deck_header "$name of [dict get $path name] at $corner, [llength $copies] input edges" \
        $corner $cells]
    set outside [concat [dict keys [dict get $path held]] [lmap output $outputs {dict get $pins $output}]]
    set index 0
    foreach copy $copies {
        lassign $copy rise fall
        lassign $slews rise_slew fall_slew
        set points [concat [shape_points $rise rise $start $rise_slew $vdd] \
            [shape_points $fall fall $second $fall_slew $vdd]]
        lappend lines "Vin$index in$index 0 pwl(0 0 [join $points])"

        # Nets of this copy: the path pin's input, the outputs and rails
        set map [dict create]
        dict for {pin net} $pins {
            if {$pin eq [dict get $stage pin]} {
                dict set map $pin in$index
            } elseif {$pin in $outputs} {
                dict set map $pin [expr {$net eq "" ? "open${index}_$pin" : "n${index}_$net"}]
            } else {
                dict set map $pin [paths::node $name $pin $net $held]
            }
        }
        lappend lines "X${name}_$index [join [char::nodes [dict get $path netlists $cell] $cell $map]] $cell"
        foreach load $loads {
            lassign $load load_name load_cell load_pins
            set load_map [dict create]
            set load_inputs [dict get [char::cell_info $load_cell] inputs]
            dict for {pin net} $load_pins {
                if {$pin ni $load_inputs} {
                    dict set load_map $pin open${index}_${load_name}_$pin
                } elseif {[dict exists $held $net]} {
                    dict set load_map $pin [paths::node $load_name $pin $net $held]
                } elseif {$net in $outside} {
                    dict set load_map $pin n${index}_$net
                } else {
                    char::fail "$load_name, a load of $name, takes $net, which the bench does not drive"
                }
            }
            lappend lines "X${load_name}_$index [join [char::nodes [dict get $path netlists $load_cell] $load_cell $load_map]] $load_cell"
        }
        foreach output $outputs {
            set net [dict get $pins $output]
            if {$net ne "" && [dict exists $path wires $net]} {
                lappend lines [format "Cwire%d_%s n%d_%s 0 %.6g" $index $net $index $net \
                    [dict get $path wires $net]]
            }
        }
        incr index
    }

    lappend lines ".control" [format "tran %.4g %.6g 0 %.4g" [expr {$stop / 2000}] $stop $step]
    set out_rise [expr {[dict get $stage sense] eq "negative" ? "fall" : "rise"}]
    set out_fall [expr {$out_rise eq "rise" ? "fall" : "rise"}]
    set keys {}
    for {set k 0} {$k < [llength $copies]} {incr k} {
        set out v(n${k}_[dict get $stage net])
        foreach edge {rise fall} from [list $start $second] out_edge [list $out_rise $out_fall] {
            lappend lines "meas tran d${k}_$edge trig v(in$k) val=$half td=[format %.6g $from] $edge=1\
                targ $out val=$half td=[format %.6g $from] $out_edge=1"
        }
        lappend lines "echo \"bench $k \$&d${k}_rise \$&d${k}_fall\""
        lappend keys $k
    }
    lappend lines ".endc" ".end"
    return [list [join $lines \n]\n $keys]
}

proc bench_done {corner key candidates keys folder} {
    set found [char::results [file join $folder ngspice.log] bench $keys 2]
    dict set ::benches $corner $key [dict create candidates $candidates delays $found]
}

# ------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------

set arguments [char::corner_arguments $argv]
if {$arguments eq ""} {
    usage
}
lassign $arguments corners words
if {[llength $words] != 1} {
    usage
}
set output [lindex $words 0]
if {$corners eq ""} {
    set corners [dict keys $corners::corners]
}

pool::workers_from_env
set edges [dict create]
set benches [dict create]
set folder_root [file join $char::root build char edge]

# Population
set paths [dict create]
foreach corner $corners {
    foreach name $population {
        set folder [file join $folder_root $corner $name]
        if {[catch {
            char::corner_info $corner
            if {![dict exists $paths $name]} {
                dict set paths $name [read_path $name]
            }
            set path [dict get $paths $name]
            lassign [population_deck $path $corner] deck keys
            pool::add $folder $deck [list population_done $path $corner $keys]
        } message options]} {
            dict lappend failures [file dirname $folder] [char::reason $message $options]
        }
    }
}
pool::wait

proc stop_on_failures {} {
    if {[dict size $::failures]} {
        dict for {unit messages} $::failures {
            foreach message $messages {
                puts stderr "edge: FAILED: $message"
            }
        }
        exit 1
    }
}
stop_on_failures

# Keys PATH/STAGE of the edges in the order of the paths and their stages,
# whatever order the runs ended in
proc ordered_keys {corner edge} {
    set keys {}
    foreach name $::population {
        foreach stage [lrange [dict get $::paths $name stages] 1 end] {
            set key $name/[dict get $stage instance]
            if {[dict exists $::edges $corner $edge $key]} {
                lappend keys $key
            }
        }
    }
    return $keys
}

# Each edge belongs to the row nearest its slew. The candidates of a row
# are its own edges (at most those at the quartiles), their mean and the
# mean of the two edges with the shortest and the longest tail, in the
# order of the paths and stages.
set rows [dict create]
foreach corner $corners {
    set slews [dict get [char::corner_info $corner] slews]
    foreach edge {rise fall} {
        if {![dict exists $edges $corner $edge]} {
            puts stderr "edge: no $edge edge at $corner"
            exit 1
        }
        foreach key [ordered_keys $corner $edge] {
            set record [dict get $edges $corner $edge $key]
            set row [char::nearest_row $slews [expr {[dict get $record slew] * 1e9}]]
            set listed [expr {[dict exists $rows $corner $edge $row] ? [dict get $rows $corner $edge $row] : {}}]
            dict set rows $corner $edge $row [concat $listed [list $key]]
        }
        foreach row [dict keys [dict get $rows $corner $edge]] {
            set named [dict create]
            foreach key [dict get $rows $corner $edge $row] {
                dict set named $key [dict get $edges $corner $edge $key shape]
            }
            set kept $named
            if {[dict size $named] > [llength $quartiles]} {
                set picked [char::tail_quantiles $char::edge_shares $named $quartiles]
                set kept [dict filter $named script {key shape} {expr {$key in $picked}}]
            }
            dict set candidates $corner $edge $row $kept
            dict set candidates $corner $edge $row mean [char::mean_shape $char::edge_shares $named]
            dict set members $corner $edge $row mean [dict keys $named]
            if {[dict size $named] > 2} {
                set extremes [char::tail_extremes $char::edge_shares $named]
                dict set candidates $corner $edge $row middle [char::mean_shape $char::edge_shares \
                    [dict filter $named key {*}$extremes]]
                dict set members $corner $edge $row middle $extremes
            }
        }
    }
}

# Benches: each stage takes its own edges first, then the candidates of
# the rows of its rising and falling input edges
foreach corner $corners {
    dict for {name path} $paths {
        foreach stage [lrange [dict get $path stages] 1 end] {
            set key $name/[dict get $stage instance]
            set copies {}
            set slews {}
            set lists {}
            foreach edge {rise fall} {
                set record [dict get $edges $corner $edge $key]
                set row [char::nearest_row [dict get [char::corner_info $corner] slews] \
                    [expr {[dict get $record slew] * 1e9}]]
                lappend slews [dict get $record slew]
                lappend lists [concat [list own [dict get $record shape]] \
                    [dict get $candidates $corner $edge $row]]
            }
            lassign $lists rise_list fall_list
            set count [expr {max([llength $rise_list], [llength $fall_list]) / 2}]
            set names {}
            for {set k 0} {$k < $count} {incr k} {
                set pair {}
                set pair_names {}
                foreach list [list $rise_list $fall_list] {
                    set at [expr {min(2 * $k, [llength $list] - 2)}]
                    lappend pair [lindex $list [expr {$at + 1}]]
                    lappend pair_names [lindex $list $at]
                }
                lappend copies $pair
                lappend names $pair_names
            }
            set folder [file join $folder_root $corner bench_${name}_[dict get $stage instance]]
            if {[catch {
                lassign [bench_deck $path $stage $corner $copies $slews] deck keys
                pool::add $folder $deck [list bench_done $corner $key $names $keys]
            } message options]} {
                dict lappend failures [file dirname $folder] [char::reason $message $options]
            }
        }
    }
}
pool::wait
stop_on_failures

# Error of every candidate on every edge of its row, in %, against the
# stage driven by its own edge
set report [list "# population.txt, written by char/edge.tcl (make edges)"]
lappend report "# edge CORNER EDGE PATH/STAGE cell pin driver fanout wire_fF slew_ns row_ns\
    t90_after_t50 t99_after_t80 path_delay_ns own_delay_ns"
lappend report "# members CORNER EDGE ROW CANDIDATE PATH/STAGE...: the edges whose mean it is"
lappend report "# error CORNER EDGE ROW CANDIDATE PATH/STAGE PERCENT: the stage's delay with the\
    candidate against its own edge"
set lines {}
foreach corner $corners {
    set slews [dict get [char::corner_info $corner] slews]
    foreach edge {rise fall} {
        set column [expr {$edge eq "rise" ? 0 : 1}]
        set errors [dict create]
        foreach key [ordered_keys $corner $edge] {
            set record [dict get $edges $corner $edge $key]
            set bench [dict get $benches $corner $key]
            set own [lindex [dict get $bench delays 0] $column]
            set row [char::nearest_row $slews [expr {[dict get $record slew] * 1e9}]]
            set shape [dict get $record shape]
            set stage [dict get $record stage]
            set driver [dict get $record driver]
            lappend report [format "edge %s %s %s %s %s %s %d %.3f %.6g %s %.4f %.4f %.6g %.6g" \
                $corner $edge $key [dict get $stage cell] [dict get $stage pin] \
                [dict get $driver cell] [dict get $record fanout] [expr {[dict get $record wire] * 1e15}] \
                [expr {[dict get $record slew] * 1e9}] $row \
                [expr {[char::shape_time $char::edge_shares $shape 0.9] - [char::shape_time $char::edge_shares $shape 0.5]}] \
                [expr {[char::shape_time $char::edge_shares $shape 0.99] - [char::shape_time $char::edge_shares $shape 0.8]}] \
                [expr {[dict get $record delay] * 1e9}] [expr {$own * 1e9}]]
            set index 0
            foreach pair [dict get $bench candidates] {
                set candidate [lindex $pair $column]
                if {$candidate ne "own" && ![dict exists $errors $row $candidate $key]} {
                    set delay [lindex [dict get $bench delays $index] $column]
                    dict set errors $row $candidate $key [expr {($delay - $own) / $own * 100}]
                }
                incr index
            }
        }

        # The least worst candidate of each row with edges
        set chosen [dict create]
        foreach row $slews {
            if {![dict exists $errors $row]} {
                continue
            }
            set named [dict map {candidate values} [dict get $errors $row] {dict values $values}]
            lassign [char::least_worst $named $worst_margin] best worst
            dict set chosen $row [list $best $worst [llength [dict get $rows $corner $edge $row]] \
                [dict get $candidates $corner $edge $row $best]]
            dict for {candidate keys} [dict get $members $corner $edge $row] {
                lappend report "members $corner $edge $row $candidate [join $keys]"
            }
            dict for {candidate values} [dict get $errors $row] {
                dict for {key error} $values {
                    lappend report [format "error %s %s %s %s %s %+.3f" $corner $edge $row $candidate $key $error]
                }
            }
        }
        if {[dict size $chosen] == 0} {
            puts stderr "edge: no $edge edge near any row at $corner"
            exit 1
        }

        # A row with no edge near it takes the nearest row's choice
        foreach row $slews {
            if {[dict exists $chosen $row]} {
                lassign [dict get $chosen $row] best worst count shape
                lappend lines [list chosen $corner $edge $row $best [format %.3f $worst] $count]
            } else {
                set nearest [char::nearest_row [dict keys $chosen] $row]
                set shape [lindex [dict get $chosen $nearest] 3]
                lappend lines [list chosen $corner $edge $row as_$nearest 0 0]
            }
            lappend lines [list shape $corner $edge $row {*}$shape]
        }
    }
}

set header [list \
    "# [file tail $output], written by char/edge.tcl (make edges) from the stage-input" \
    "# edges of char/paths/[join $population {.v, }].v, each driven through two inverters." \
    "# Times are in units of each edge's 20 to 80 % time, counted from share 0." \
    "# Each row is the candidate with the least mean delay error over the row's" \
    "# edges of those whose worst error, in %, is within $worst_margin of the least." \
    "# The candidates are the row's edges at the quartiles of its order by tail," \
    "# their mean, and the mean of the edges with the shortest and the longest" \
    "# tail. count is the row's edges, and a row with none takes the nearest" \
    "# row's shape (as_SLEW)." \
    [list shares {*}$char::edge_shares]]
file mkdir [file dirname $output]
set handle [open $output.part w]
puts $handle [join [concat $header $lines] \n]
close $handle

# The written file must read back as the characteriser reads it
if {[catch {char::read_shapes $output.part} message]} {
    puts stderr "edge: $message"
    exit 1
}
file rename -force $output.part $output
file mkdir $folder_root
set handle [open [file join $folder_root population.txt] w]
puts $handle [join $report \n]
close $handle
puts "edge: wrote $output from [expr {[llength [lsearch -all $report {edge *}]]}] edges of [dict size $paths] paths"
