#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# stack_estimate.tcl   two-device estimate of the nand3 stack figures
# ------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
source [file join $root char lib.tcl]
source [file join $root tests lib.tcl]

set cell    eg_nand3_1
set corner  tt_025C_0v50
set scratch [file join $root build tests stack_estimate]

# Bench over estimate must lie within 1 / band to band. The estimate
# agrees within about 10 %, and 1.3 still fails a figure off by a factor
# of 2 while the estimate is up to 1.5 from the bench.
set band 1.3

# Bias steps of the single-device sweep, in V
set gate_step  0.04
set drain_step 0.1
set body_step  0.04

set problems 0

proc usage {} {
    puts stderr "usage: tclsh tests/stack_estimate.tcl FIGURES NETLIST"
    exit 2
}

proc stop {message} {
    puts "stack_estimate: $message"
    puts "stack_estimate: cannot run, so nothing was checked"
    exit 1
}

# ------------------------------------------------------------------------
# Bench figures
# ------------------------------------------------------------------------

# Lines "name = number" of the bench at tt, each name once
proc read_figures {path names} {
    if {![file readable $path]} {
        stop "cannot read the bench's figures $path"
    }
    set found [dict create]
    foreach line [split [tests::read_text $path] \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![char::is_number $value]} {
            stop "$path: figure $name '$value' is not a number"
        }
        if {[dict exists $found $name]} {
            stop "$path: figure $name is printed twice"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            stop "$path holds no figure $name"
        }
    }
    return $found
}

# ------------------------------------------------------------------------
# Single-device sweep
# ------------------------------------------------------------------------

# The pull-down device gated by B, which sits between n1 and n2
proc middle_device {path} {
    global cell
    if {[catch {char::read_netlist $path $cell} netlist]} {
        stop $netlist
    }
    set matches {}
    foreach device [dict get $netlist instances] {
        lassign $device name terminals model parameters
        lassign $terminals drain gate source bulk
        if {$gate eq "B" && [lsort [list $drain $source]] eq {n1 n2}} {
            lappend matches $device
        }
    }
    if {[llength $matches] != 1} {
        stop "$path: $cell has [llength $matches] devices from n1 to n2 gated by B, not one"
    }
    lassign [lindex $matches 0] name terminals model parameters
    if {![string match *nfet* $model]} {
        stop "$path: device $name from n1 to n2 is a $model, not an nFET"
    }
    return [list $model $parameters]
}

# The device at Vgs = 0, Vds = VDD, Vsb = 0, then with one terminal moved
proc device_deck {device info} {
    global gate_step drain_step body_step
    lassign $device model parameters
    set vdd [dict get $info vdd]
    set models $::corners::models
    if {![file readable $models]} {
        stop "cannot read models $models"
    }
    set words [lmap {key value} $parameters {string cat $key = $value}]
    set lines [list "* eg_nand3_1 middle pull-down alone, for tests/stack_estimate.tcl" \
        "* models [file mtime $models] [file size $models]" \
        ".lib \"$models\" [dict get $info process]" \
        ".temp [dict get $info temp]" \
        ".option gmin=$char::gmin" \
        ".option abstol=$char::abstol" \
        "Vdrain drain 0 $vdd" \
        "Vgate gate 0 0" \
        "Vbody body 0 0" \
        "Xdevice drain gate 0 body $model [join $words]" \
        ".control" \
        "op" \
        "echo \"result base \$&i(Vdrain)\"" \
        "alter Vgate dc=-$gate_step" \
        "op" \
        "echo \"result gate \$&i(Vdrain)\"" \
        "alter Vgate dc=0" \
        "alter Vdrain dc=[expr {$vdd - $drain_step}]" \
        "op" \
        "echo \"result drain \$&i(Vdrain)\"" \
        "alter Vdrain dc=$vdd" \
        "alter Vbody dc=-$body_step" \
        "op" \
        "echo \"result body \$&i(Vdrain)\"" \
        ".endc" ".end"]
    return [join $lines \n]\n
}

proc simulate {deck} {
    set keys {base gate drain body}
    if {[catch {tests::simulate $::scratch $deck result $keys} found]} {
        stop $found
    }
    lassign $found currents origin
    return [list [dict map {key value} $currents {expr {abs($value)}}] $origin]
}

# ------------------------------------------------------------------------
# Two-device estimate
# ------------------------------------------------------------------------

# Subthreshold current as I0 exp(g Vgs - b Vsb + d (Vds - VDD)) (1 -
# exp(-Vds / vT)), with g, b and d from the sweep. With A and B off and C
# on, the top device has Vgs = -Vx, Vsb = Vx, Vds = VDD - Vx and the
# bottom one Vgs = 0, Vds = Vx. Equal currents give
#     -(g + b + d) Vx = d (Vx - VDD) + ln(1 - exp(-Vx / vT))
# whose left side falls and right side rises with Vx, so one root.
proc estimate {currents vdd temp} {
    global gate_step drain_step body_step
    foreach key {base gate drain body} {
        if {[dict get $currents $key] <= 0} {
            stop "the sweep's $key current is not positive"
        }
    }
    set base [dict get $currents base]
    set gate [expr {log($base / [dict get $currents gate]) / $gate_step}]
    set drain [expr {log($base / [dict get $currents drain]) / $drain_step}]
    set body [expr {log($base / [dict get $currents body]) / $body_step}]
    set thermal [expr {1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}]

    # Bisection, 60 halvings of (0, VDD/2)
    set low 0.0
    set high [expr {$vdd / 2.0}]
    for {set step 0} {$step < 60} {incr step} {
        set node [expr {($low + $high) / 2.0}]
        set left [expr {-($gate + $body + $drain) * $node}]
        set right [expr {$drain * ($node - $vdd) + log(1.0 - exp(-$node / $thermal))}]
        if {$left > $right} {
            set low $node
        } else {
            set high $node
        }
    }
    set stack [expr {$base * exp(-($gate + $body + $drain) * $node)}]
    return [dict create gate $gate drain $drain body $body thermal $thermal \
        node $node stack $stack single $base]
}

# ------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------

if {$argc != 2} {
    usage
}
lassign $argv figures_path netlist_path

set info [dict get $corners::corners $corner]
set vdd [dict get $info vdd]
set figures [read_figures $figures_path {n1_off_ab_mv leakage_off_ab_fa leakage_ratio_1off_2off}]
set device [middle_device $netlist_path]

lassign [simulate [device_deck $device $info]] currents origin
puts "stack_estimate: $cell at $corner, single-device sweep $origin"
set result [estimate $currents $vdd [dict get $info temp]]
puts [format "     slope %.4g /V, body %.4g /V, DIBL %.4g /V, vT %.4g mV" \
    [dict get $result gate] [dict get $result body] [dict get $result drain] \
    [expr {[dict get $result thermal] * 1e3}]]

incr problems [tests::compare "n1 with A and B off" [expr {[dict get $result node] * 1e3}] \
    [dict get $figures n1_off_ab_mv] bench mV $band]
incr problems [tests::compare "leakage, A and B off" [expr {[dict get $result stack] * 1e15}] \
    [dict get $figures leakage_off_ab_fa] bench fA $band]
incr problems [tests::compare "one off over two off" [expr {[dict get $result single] / [dict get $result stack]}] \
    [dict get $figures leakage_ratio_1off_2off] bench "" $band]

puts "stack_estimate: $problems problems"
exit [expr {$problems ? 1 : 0}]
