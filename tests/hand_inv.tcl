#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# hand_inv.tcl   hand calculations of eg_inv_1 against its Liberty
# ------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
source [file join $root char lib.tcl]
source [file join $root char liberty_read.tcl]
source [file join $root tests lib.tcl]

set cell    eg_inv_1
set corner  tt_025C_0v50
set scratch [file join $root build tests hand_inv]

# Each comparison takes table / estimate and must catch a table off by a
# factor of 2, so both bands are tighter than 2. The off device alone gives
# the cell's leakage, and 1.25 leaves room for the on device's own share.
# The delay band must also stay under 1.28, the ratio of cell_rise to
# cell_fall at the compared point, or exchanged edges pass. 1.15 sits
# near the middle of agreement and 1.28 on a log scale.
set leakage_band 1.25
set delay_band   1.15

set problems 0

proc usage {} {
    puts stderr "usage: tclsh tests/hand_inv.tcl LIBERTY NETLIST"
    exit 2
}

proc stop {message} {
    puts "hand_inv: $message"
    puts "hand_inv: cannot run, so nothing was checked"
    exit 1
}

# Numbers of a Liberty list; a word that is not one stops the check
proc numbers {text context} {
    if {[catch {tests::numbers $text $context} result]} {
        stop $result
    }
    return $result
}

# ------------------------------------------------------------------------
# Extracted netlist
# ------------------------------------------------------------------------

# The pull-down and pull-up of the cell, each {name terminals model
# parameters}, and the capacitance that touches the output
proc read_netlist {path cell} {
    if {[catch {char::read_netlist $path $cell} netlist]} {
        stop $netlist
    }
    set devices [dict get $netlist instances]
    set caps [dict get $netlist caps]
    set output_cap [expr {[dict exists $caps Y] ? [dict get $caps Y] : 0.0}]

    # Pull-down from Y to VGND, pull-up from Y to VPWR, both gated by A
    set result [dict create output_cap $output_cap]
    foreach {role rail kind} {down VGND nfet up VPWR pfet} {
        set matches {}
        foreach device $devices {
            lassign $device name terminals model parameters
            lassign $terminals drain gate source bulk
            if {$gate eq "A" && [lsort [list $drain $source]] eq [lsort [list Y $rail]]} {
                lappend matches $device
            }
        }
        if {[llength $matches] != 1} {
            stop "$path: $cell has [llength $matches] devices from Y to $rail gated by A, not one"
        }
        lassign [lindex $matches 0] name terminals model parameters
        if {![string match *${kind}* $model]} {
            stop "$path: device $name from Y to $rail is a $model, not a $kind"
        }
        foreach key {w l ad as pd ps} {
            if {![dict exists $parameters $key]} {
                stop "$path: device $name has no $key"
            }
        }
        dict set result $role [lindex $matches 0]
    }
    return $result
}

# ------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------

proc only_group {body type argument context} {
    set matches {}
    foreach group [liberty::groups $body $type] {
        if {[lindex $group 0] eq $argument} {
            lappend matches [lindex $group 1]
        }
    }
    if {[llength $matches] != 1} {
        stop "$context holds [llength $matches] $type groups '$argument', not one"
    }
    return [lindex $matches 0]
}

# Leakage by state, the compared table entries and their indices
proc read_liberty {path cell corner} {
    if {[catch {tests::read_liberty $path} library]} {
        stop $library
    }
    lassign $library name body

    # Units and corner
    foreach {attribute want} {time_unit 1ns leakage_power_unit 1pW} {
        if {[liberty::attribute $body $attribute] ne $want} {
            stop "$path: $attribute is '[liberty::attribute $body $attribute]', not $want"
        }
    }
    if {[liberty::attribute $body capacitive_load_unit] ne {1 pf}} {
        stop "$path: capacitive_load_unit is '[liberty::attribute $body capacitive_load_unit]', not 1 pf"
    }
    if {![string match *__$corner $name]} {
        stop "$path: library $name is not of corner $corner"
    }

    set cell_body [only_group $body cell $cell "$path"]
    set result [dict create]

    # Leakage of each state
    foreach group [liberty::groups $cell_body leakage_power] {
        set group_body [lindex $group 1]
        set when [liberty::attribute $group_body when]
        set value [liberty::attribute $group_body value]
        if {![char::is_number $value]} {
            stop "$path: leakage value '$value' of $cell state '$when' is not a number"
        }
        if {[dict exists $result leakage $when]} {
            stop "$path: $cell has two leakage values of state '$when'"
        }
        dict set result leakage $when $value
    }

    # Timing of A to Y
    set pin_body [only_group $cell_body pin Y "$path $cell"]
    set timings {}
    foreach group [liberty::groups $pin_body timing] {
        if {[liberty::attribute [lindex $group 1] related_pin] eq "A"} {
            lappend timings [lindex $group 1]
        }
    }
    if {[llength $timings] != 1} {
        stop "$path: $cell pin Y has [llength $timings] timing groups of pin A, not one"
    }
    set timing [lindex $timings 0]

    # Fastest slew and largest load of each delay table
    foreach kind {cell_rise cell_fall} {
        set tables [liberty::groups $timing $kind]
        if {[llength $tables] != 1} {
            stop "$path: $cell has [llength $tables] $kind tables, not one"
        }
        lassign [lindex $tables 0] arguments table
        set template [only_group $body lu_table_template [lindex $arguments 0] $path]
        set context "$path $cell $kind"
        foreach index {index_1 index_2} {
            set words [liberty::attribute $table $index]
            if {$words eq ""} {
                set words [liberty::attribute $template $index]
            }
            set $index [numbers [join $words ,] "$context $index"]
        }
        set rows [liberty::attribute $table values]
        if {[llength $rows] != [llength $index_1]} {
            stop "$context: [llength $rows] rows, not [llength $index_1]"
        }
        set first [numbers [lindex $rows 0] "$context values"]
        if {[llength $first] != [llength $index_2]} {
            stop "$context: [llength $first] columns, not [llength $index_2]"
        }
        dict set result delay $kind [lindex $first end]
        dict set result slew $kind [lindex $index_1 0]
        dict set result load $kind [lindex $index_2 end]
    }
    return $result
}

# ------------------------------------------------------------------------
# Single-device operating points
# ------------------------------------------------------------------------

# Each device alone, its rail terminal as source and bulk at 0 V. The
# pull-up is driven with negative voltages, which is the same bias.
proc device_deck {netlist info} {
    set vdd [dict get $info vdd]
    set half [expr {$vdd / 2.0}]
    set models $::corners::models
    if {![file readable $models]} {
        stop "cannot read models $models"
    }
    set lines [list "* eg_inv_1 devices alone, for tests/hand_inv.tcl" \
        "* models [file mtime $models] [file size $models]" \
        ".lib \"$models\" [dict get $info process]" \
        ".temp [dict get $info temp]" \
        ".option gmin=1e-21" \
        ".option abstol=1e-24"]
    set controls {}
    foreach {role sign} {down 1 up -1} {
        lassign [dict get $netlist $role] name terminals model parameters
        set nodes {}
        foreach terminal $terminals {
            switch -- $terminal {
                Y       { lappend nodes drain_$role }
                A       { lappend nodes gate_$role }
                default { lappend nodes 0 }
            }
        }
        set words [lmap {key value} $parameters {string cat $key = $value}]
        lappend lines "Vdrain_$role drain_$role 0 0" "Vgate_$role gate_$role 0 0"
        lappend lines "X$role [join $nodes] $model [join $words]"
        dict set controls $role [list $sign $model]
    }

    lappend lines ".control"
    foreach {label gate drain} [list off 0 $vdd on_full $vdd $vdd on_half $vdd $half mid 0 $half] {
        dict for {role entry} $controls {
            lassign $entry sign
            lappend lines "alter Vgate_$role dc=[expr {$sign * $gate}]" \
                "alter Vdrain_$role dc=[expr {$sign * $drain}]"
        }
        lappend lines "op"
        dict for {role entry} $controls {
            lassign $entry sign model
            if {$label eq "mid"} {
                set instance "@m.x$role.m$model"
                lappend lines "echo \"result ${role}_junction \$&$instance\[capbd\]\"" \
                    "echo \"result ${role}_overlap \$&$instance\[cgdo\]\""
            } else {
                lappend lines "echo \"result ${role}_$label \$&i(Vdrain_$role)\""
            }
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Every case of the test shares one netlist, so the runs after the first
# reuse its results.
proc simulate {deck} {
    set keys {}
    foreach role {down up} {
        foreach label {off on_full on_half junction overlap} {
            lappend keys ${role}_$label
        }
    }
    if {[catch {tests::simulate $::scratch $deck result $keys} found]} {
        stop $found
    }
    return $found
}

# ------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------

if {$argc != 2} {
    usage
}
lassign $argv liberty_path netlist_path

set info [dict get $corners::corners $corner]
set vdd [dict get $info vdd]
set liberty [read_liberty $liberty_path $cell $corner]
set netlist [read_netlist $netlist_path $cell]
foreach when {!A A} {
    if {![dict exists $liberty leakage $when]} {
        stop "$liberty_path: $cell has no leakage value of state '$when'"
    }
}

lassign [simulate [device_deck $netlist $info]] currents origin
puts "hand_inv: $cell at $corner, operating points $origin"

# Leakage of the off device, in pW
foreach {when role} {!A down A up} {
    set current [expr {abs([dict get $currents ${role}_off])}]
    incr problems [tests::compare "leakage $when" [expr {$current * $vdd * 1e12}] \
        [dict get $liberty leakage $when] table pW $leakage_band]
}

# Drain junctions and gate overlaps of both devices load Y. They are taken
# at mid swing (Vgs = 0, |Vds| = VDD/2), each overlap twice because the
# gate swings against the drain.
set drain_cap 0.0
foreach role {down up} {
    set drain_cap [expr {$drain_cap + [dict get $currents ${role}_junction]
                         + 2 * [dict get $currents ${role}_overlap]}]
}
set output_cap [dict get $netlist output_cap]
puts [format "     net Y %.4g fF, drain junctions and overlaps %.4g fF" \
    [expr {$output_cap * 1e15}] [expr {$drain_cap * 1e15}]]

# Delay as C x VDD/2 / I, in ns
foreach {kind role} {cell_fall down cell_rise up} {
    set current [expr {(abs([dict get $currents ${role}_on_full])
                        + abs([dict get $currents ${role}_on_half])) / 2.0}]
    set slew [dict get $liberty slew $kind]
    set load [dict get $liberty load $kind]
    set total [expr {$load * 1e-12 + $output_cap + $drain_cap}]

    # The device nears full drive only once the input edge is nearly over,
    # taken as the time from 50 % to 95 % of the edge row at this slew
    set edge [expr {$kind eq "cell_fall" ? "rise" : "fall"}]
    if {[catch {char::edge_shape $corner $edge $slew} shape]} {
        stop $shape
    }
    lassign $shape shares times
    set tail [expr {([char::shape_time $shares $times 0.95]
                     - [char::shape_time $shares $times 0.5]) * $slew}]
    set estimate [expr {$total * $vdd / 2.0 / $current * 1e9 + $tail}]
    puts [format "     %-10s by %s at slew %g ns, load %g pF: C %.4g fF, I %.4g nA" \
        $kind [lindex [dict get $netlist $role] 2] $slew $load \
        [expr {$total * 1e15}] [expr {$current * 1e9}]]
    incr problems [tests::compare $kind $estimate [dict get $liberty delay $kind] table ns $delay_band]
}

puts "hand_inv: $problems problems"
exit [expr {$problems ? 1 : 0}]
