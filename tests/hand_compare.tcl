#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# hand_compare.tcl   hand calculations of the kit comparison's figures
# ------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char compare.tcl]
source [file join $root char liberty_read.tcl]

# Each band must catch a figure off by a factor of 2. The delay's hand
# estimate leaves out the pull-up's own junctions, and a fanout of one
# halves the bench's delay only to 0.51 of the estimate, so its band is
# 1.5. The energy band also catches a mean that drops the halving.
set delay_band   1.5
set energy_band  1.3
set leakage_band 1.25

set kit_cell     sky130_fd_sc_hd__inv_1
set kit_liberty  $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v28.lib
set scratch      [file join $root build tests hand_compare]
set problems     0

proc usage {} {
    puts stderr "usage: tclsh tests/hand_compare.tcl FIGURES delay|energy|leakage..."
    exit 2
}

proc stop {message} {
    puts "hand_compare: $message"
    puts "hand_compare: cannot run, so nothing was checked"
    exit 1
}

proc judge {what figure estimate band} {
    set ratio [expr {$figure / $estimate}]
    set verdict [expr {$ratio <= $band && $ratio >= 1.0 / $band ? "ok" : "FAIL"}]
    puts [format "hand_compare: %s: bench %.4g, hand %.4g, ratio %.3f, band %.2f, %s" \
        $what $figure $estimate $ratio $band $verdict]
    if {$verdict ne "ok"} {
        incr ::problems
    }
}

# ------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------

# One figure line of the bench, by its leading words
proc figure {path words} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set found {}
    foreach line [split $text \n] {
        if {[string index $line 0] ne "#" && [lrange $line 0 [expr {[llength $words] - 1}]] eq $words} {
            lappend found [lindex $line [llength $words]]
        }
    }
    if {[llength $found] != 1} {
        stop "$path holds [llength $found] lines '$words', not one"
    }
    set value [lindex $found 0]
    if {![char::is_number $value]} {
        stop "$path: '$words' gives '$value', which is not a number"
    }
    return $value
}

# Pin capacitance of the kit's Liberty, in F. The kit has no Liberty at
# 0.5 V, and its lowest supply at -40 C is the nearest.
proc kit_capacitance {path cell pin} {
    if {![file readable $path]} {
        stop "cannot read the kit's Liberty file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set start [string first "cell (\"$cell\")" $text]
    if {$start < 0} {
        stop "$path has no cell $cell"
    }
    set start [string first "pin (\"$pin\")" $text $start]
    if {$start < 0 || ![regexp -start $start {\scapacitance : ([0-9.eE+-]+);} $text -> value]
            || ![char::is_number $value]} {
        stop "$path gives no capacitance of $cell $pin"
    }
    return [expr {$value * 1e-12}]
}

# Current of one device alone from a 0.5 V source at a corner, in A
proc device_current {name corner device gate drain} {
    set info [char::corner_info $corner]
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    lassign $device name terminals model parameters
    set sizes ""
    foreach key {w l ad as pd ps} {
        if {[dict exists $parameters $key]} {
            append sizes " $key=[dict get $parameters $key]"
        }
    }
    set pfet [string match *pfet* $model]
    set deck [list "* $name, one device of $::kit_cell" \
        ".lib \"$corners::models\" [dict get $info process]" \
        ".temp [dict get $info temp]" \
        ".option gmin=$char::gmin abstol=$char::abstol" \
        "Vsupply supply 0 [dict get $info vdd]" \
        "Vgate gate 0 [expr {$gate ? [dict get $info vdd] : 0}]" \
        [expr {$pfet ? "X1 $drain gate supply supply $model$sizes" : "X1 supply gate 0 0 $model$sizes"}] \
        ".control" "op" "echo \"current \$&i(vsupply)\"" ".endc" ".end"]
    set handle [open [file join $folder deck.sp] w]
    puts $handle [join $deck \n]
    close $handle
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $handle
    if {[catch {exec sh -c "cd '$folder' && ngspice -b deck.sp >ngspice.log 2>&1"} message]} {
        stop "ngspice failed on $folder/deck.sp: $message"
    }
    set handle [open [file join $folder ngspice.log]]
    set text [read $handle]
    close $handle
    if {![regexp -line {^current (\S+)$} $text -> value] || ![char::is_number $value]} {
        stop "$folder/ngspice.log gives no current"
    }
    return [expr {abs($value)}]
}

# ------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------

if {[llength $argv] < 2} {
    usage
}
set figures [lindex $argv 0]
if {![file readable $figures]} {
    stop "cannot read the comparison's figures $figures"
}
foreach check [lrange $argv 1 end] {
    if {$check ni {delay energy leakage}} {
        usage
    }
}

if {[catch {char::read_netlist [file join $root build extracted $kit_cell.spice] $kit_cell} kit_netlist]} {
    stop $kit_netlist
}
set pull_up {}
set pull_down {}
foreach instance [dict get $kit_netlist instances] {
    if {[string match *pfet* [lindex $instance 2]]} {
        lappend pull_up $instance
    } else {
        lappend pull_down $instance
    }
}
if {[llength $pull_up] != 1 || [llength $pull_down] != 1} {
    stop "$kit_cell is not one pull-up and one pull-down"
}
set pull_up [lindex $pull_up 0]
set pull_down [lindex $pull_down 0]

# The kit's rising output at ss_n40C_0v50: its falling input comes from
# the strong nfet_01v8 of the driver, so the pfet_01v8_hvt pull-up charges
# four pins and its own net from nearly a step
if {"delay" in $argv} {
    set corner ss_n40C_0v50
    set vdd [dict get [char::corner_info $corner] vdd]
    set caps [dict get $kit_netlist caps]
    set load [expr {4 * [kit_capacitance $kit_liberty $kit_cell A] + [dict get $caps Y]}]
    set current [device_current pull_up_on $corner $pull_up 0 0]
    set estimate [expr {$load * $vdd / 2 / $current * 1e9}]
    set delay [figure $figures [list delay $corner eg_inv_1 kit A Y negative_unate rise]]
    puts [format "hand_compare: %s rise at %s: C = %.4g fF, I = %.4g pA, C x VDD/2 / I = %.4g ms" \
        $kit_cell $corner [expr {$load * 1e15}] [expr {$current * 1e12}] [expr {$estimate / 1e6}]]
    judge "$kit_cell rise delay at $corner (ns)" $delay $estimate $delay_band
}

# Energy per transition of eg_inv_1 at tt_025C_0v50 against its Liberty:
# the internal energy of both edges at the middle point, a fanout of four
# of eg_inv_1, plus half the CV2 of the four pins that the supply charges
if {"energy" in $argv} {
    set corner tt_025C_0v50
    set vdd [dict get [char::corner_info $corner] vdd]
    set liberty [file join $root lib eg_nearvt_carrycells__$corner.lib]
    if {[catch {liberty::read $liberty} library]} {
        stop "cannot read $liberty: $library"
    }
    set internal {}
    set capacitance ""
    foreach entry [liberty::groups [lindex $library 1] cell] {
        lassign $entry name body
        if {$name ne "eg_inv_1"} {
            continue
        }
        foreach pin [liberty::groups $body pin] {
            set capacitance_text [liberty::attribute [lindex $pin 1] capacitance]
            if {$capacitance_text ne ""} {
                set capacitance $capacitance_text
            }
            foreach power [liberty::groups [lindex $pin 1] internal_power] {
                foreach kind {rise_power fall_power} {
                    set table [lindex [liberty::groups [lindex $power 1] $kind] 0 1]
                    set rows [liberty::attribute $table values]
                    if {[llength $rows] != 5} {
                        stop "$liberty: eg_inv_1 $kind has [llength $rows] rows, not 5"
                    }
                    set row [split [lindex $rows 2] ,]
                    set value [string trim [lindex $row 2]]
                    if {![char::is_number $value]} {
                        stop "$liberty: eg_inv_1 $kind middle value '$value' is not a number"
                    }
                    lappend internal $value
                }
            }
        }
    }
    if {[llength $internal] != 2 || ![char::is_number $capacitance]} {
        stop "$liberty gives no internal energy of both edges and no capacitance of eg_inv_1"
    }
    set estimate [expr {([tcl::mathop::+ {*}$internal] / 2.0 + 4 * $capacitance * $vdd * $vdd / 2.0) * 1e3}]
    set energy [figure $figures [list energy $corner eg_inv_1 own A Y negative_unate]]
    puts [format "hand_compare: eg_inv_1 at %s: internal energy %s pJ, pin %.4g fF, estimate %.4g fJ" \
        $corner [join $internal " and "] [expr {$capacitance * 1e3}] $estimate]
    judge "eg_inv_1 energy per transition at $corner (fJ)" $energy $estimate $energy_band
}

# The kit's leakage with A low at tt_025C_0v50 is its off pull-down
if {"leakage" in $argv} {
    set corner tt_025C_0v50
    set vdd [dict get [char::corner_info $corner] vdd]
    set current [device_current pull_down_off $corner $pull_down 0 0]
    set estimate [expr {$current * $vdd * 1e12}]
    set leakage [figure $figures [list leakage $corner eg_inv_1 kit !A]]
    puts [format "hand_compare: %s off pull-down at %s: %.4g fA" $kit_cell $corner [expr {$current * 1e15}]]
    judge "$kit_cell leakage with !A at $corner (pW)" $leakage $estimate $leakage_band
}

puts "hand_compare: $problems of [expr {[llength $argv] - 1}] checks outside their band"
exit [expr {$problems > 0}]
