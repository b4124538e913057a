# ------------------------------------------------------------------------
# lib.tcl   characteriser procedures shared by the runner and writers
# ------------------------------------------------------------------------

namespace eval char {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable gmin      1e-21
    variable gmin_low  1e-24
    variable abstol    1e-24
    variable max_move  0.02
    variable resolved  0.5e-15
    variable settle    20
}

if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
source [file join $char::root cells library.tcl]
source [file join $char::root char corners.tcl]

proc char::fail {message} {
    return -code error -errorcode {CHAR FAIL} $message
}

# A finite number; Tcl takes nan and inf as doubles
proc char::is_number {value} {
    return [expr {[string is double -strict $value]
                  && ![regexp -nocase {nan|inf} $value]}]
}

# ------------------------------------------------------------------------
# Catalogue and corners
# ------------------------------------------------------------------------

proc char::cell_info {cell} {
    if {![dict exists $library::cells $cell]} {
        fail "$cell is not in cells/library.tcl"
    }
    return [dict get $library::cells $cell]
}

proc char::corner_info {corner} {
    if {![dict exists $corners::corners $corner]} {
        fail "$corner is not a corner of char/corners.tcl"
    }
    return [dict get $corners::corners $corner]
}

# ------------------------------------------------------------------------
# Liberty functions
# ------------------------------------------------------------------------

# Turns a Liberty function over the given pins into a Tcl expression
# on the array v. Only ! & | ^ and parentheses are read.
proc char::function_expr {function pins} {
    set expression ""
    set rest $function
    while {$rest ne ""} {
        if {[regexp {^\s+(.*)$} $rest -> rest]} {
            continue
        }
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)(.*)$} $rest -> name rest]} {
            if {$name ni $pins} {
                fail "function '$function' names $name, which is not an input"
            }
            append expression "\$v($name)"
        } elseif {[regexp {^([!^()])(.*)$} $rest -> token rest]} {
            append expression $token
        } elseif {[regexp {^([&|])(.*)$} $rest -> token rest]} {
            append expression " $token$token "
        } else {
            fail "function '$function' cannot be read at '$rest'"
        }
    }
    foreach pin $pins {
        set v($pin) 0
    }
    if {[catch {expr $expression} message]} {
        fail "function '$function' is not an expression: $message"
    }
    return $expression
}

# Value of one output for one input state (a dict pin -> 0 or 1)
proc char::evaluate {function pins state} {
    set expression [function_expr $function $pins]
    array set v $state
    return [expr "($expression) ? 1 : 0"]
}

# Every input vector in order, first pin as the most significant bit
proc char::vectors {pins} {
    set count [llength $pins]
    set result {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set state {}
        for {set k 0} {$k < $count} {incr k} {
            dict set state [lindex $pins $k] [expr {($code >> ($count - 1 - $k)) & 1}]
        }
        lappend result $state
    }
    return $result
}

# Liberty when-expression of a state: "!A & B"
proc char::when {state} {
    set terms {}
    dict for {pin value} $state {
        lappend terms [expr {$value ? $pin : "!$pin"}]
    }
    return [join $terms " & "]
}

# Side states of input pin towards an output that make the output follow
# the pin, grouped by sense: dict sense -> list of side states
proc char::sensitising {function pins pin} {
    set side [lsearch -all -inline -not -exact $pins $pin]
    set groups [dict create]
    foreach state [vectors $side] {
        set low  [evaluate $function $pins [dict replace $state $pin 0]]
        set high [evaluate $function $pins [dict replace $state $pin 1]]
        if {$low == $high} {
            continue
        }
        set sense [expr {$high ? "positive_unate" : "negative_unate"}]
        dict lappend groups $sense $state
    }
    return $groups
}

# The slowest state at the middle of the table, for one edge. delays is
# a list of {state delay} pairs; ties keep the first state.
proc char::slowest {delays} {
    if {[llength $delays] == 0} {
        fail "no side state to choose from"
    }
    set best {}
    foreach pair $delays {
        lassign $pair state delay
        if {![is_number $delay]} {
            fail "delay '$delay' of state {$state} is not a number"
        }
        if {$best eq "" || $delay > [lindex $best 1]} {
            set best $pair
        }
    }
    return $best
}

# ------------------------------------------------------------------------
# Extracted netlist
# ------------------------------------------------------------------------

# Ports, transistors {model width}, each transistor as {name terminals
# model parameters}, and the capacitance on each net
proc char::read_netlist {path cell} {
    if {![file readable $path]} {
        fail "$cell has no extracted netlist $path (run signoff extract)"
    }
    set handle [open $path]
    set text [regsub -all {\n\+} [read $handle] " "]
    close $handle

    set ports {}
    set devices {}
    set instances {}
    set caps [dict create]
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt" && [lindex $words 1] eq $cell} {
            set ports [lrange $words 2 end]
            set inside 1
        } elseif {$head eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match x* $head]} {
            set model [lindex $words 5]
            if {![regexp {(?:^|\s)w=([0-9.eE+-]+)} $line -> width]} {
                fail "$path: device without a width: $line"
            }
            lappend devices [list [string map {sky130_fd_pr__ ""} $model] $width]
            set parameters [dict create]
            foreach word [lrange $words 6 end] {
                if {![regexp {^([A-Za-z]+)=(\S+)$} $word -> key value]} {
                    fail "$path: cannot read '$word' in: $line"
                }
                dict set parameters [string tolower $key] $value
            }
            lappend instances [list [lindex $words 0] [lrange $words 1 4] $model $parameters]
        } elseif {$inside && [string match c* $head]} {
            lassign $words name first second value
            if {![is_number $value]} {
                fail "$path: capacitor value '$value' is not a number"
            }
            foreach net [list $first $second] {
                set sum [expr {[dict exists $caps $net] ? [dict get $caps $net] : 0.0}]
                dict set caps $net [expr {$sum + $value}]
            }
        }
    }
    if {$ports eq ""} {
        fail "$path holds no subcircuit $cell"
    }
    if {$devices eq ""} {
        fail "$path: $cell has no transistor"
    }
    return [dict create ports $ports devices $devices instances $instances caps $caps]
}

# Weakest on-current of the cell's devices at a corner, in A
proc char::weakest_current {netlist corner} {
    set currents [dict get [corner_info $corner] on_current]
    set weakest ""
    foreach device [dict get $netlist devices] {
        lassign $device model width
        if {![dict exists $currents $model]} {
            fail "no on-current of $model at $corner in char/corners.tcl"
        }
        set current [expr {[dict get $currents $model] * $width}]
        if {$weakest eq "" || $current < $weakest} {
            set weakest $current
        }
    }
    return $weakest
}

# ------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------

proc char::header {title cell corner} {
    variable root
    variable gmin
    set info [corner_info $corner]
    set lines [list "* $title" \
        "* written by char/run.tcl" \
        ".lib \"$corners::models\" [dict get $info process]" \
        ".include \"[file join $root build extracted $cell.spice]\"" \
        ".temp [dict get $info temp]" \
        ".option gmin=$gmin" \
        ".param vdd=[dict get $info vdd]" \
        "Vpwr vpwr 0 {vdd}"]
    return $lines
}

# Instance with rails tied as the tap cell ties them
proc char::instance {netlist cell info} {
    set nodes {}
    foreach port [dict get $netlist ports] {
        switch -- $port {
            VPWR - VPB { lappend nodes vpwr }
            VGND - VNB { lappend nodes 0 }
            default {
                if {$port in [dict get $info inputs]} {
                    lappend nodes in_$port
                } elseif {[dict exists [dict get $info outputs] $port]} {
                    lappend nodes out_$port
                } else {
                    fail "$cell: port $port is neither a rail nor a pin of cells/library.tcl"
                }
            }
        }
    }
    return "Xdut [join $nodes] $cell"
}

# Transient timing of one point: ramp time, window and the step bound.
# The window is settle x (load + output net) x VDD / weakest on-current.
proc char::timing {slew load netlist output corner} {
    variable settle
    set vdd [dict get [corner_info $corner] vdd]
    set caps [dict get $netlist caps]
    set own [expr {[dict exists $caps $output] ? [dict get $caps $output] : 0.0}]
    set ramp [expr {$slew * 1e-9 / 0.6}]
    set window [expr {$settle * ($load * 1e-12 + $own) * $vdd
                      / [weakest_current $netlist $corner]}]
    set window [expr {$window + $ramp}]
    set step [expr {$window / 1000.0}]
    return [list $ramp $window $step]
}

# One transient: the pin rises, settles, falls and settles. The line
# "point KEY d1 s1 q1 e1 d2 s2 q2 e2" gives, for each edge, the delay,
# output slew, input charge and the charge drawn from VPWR.
proc char::point_lines {key pin output sense slew load netlist corner} {
    set vdd [dict get [corner_info $corner] vdd]
    lassign [timing $slew $load $netlist out_$output $corner] ramp window step
    set half [expr {$vdd / 2.0}]
    set low  [expr {$vdd * 0.2}]
    set high [expr {$vdd * 0.8}]
    set start $ramp
    set second [expr {$start + $window}]
    set stop [expr {$second + $window}]
    set first_edge  [expr {$sense eq "positive_unate" ? "rise" : "fall"}]
    set second_edge [expr {$sense eq "positive_unate" ? "fall" : "rise"}]
    set in v(in_$pin)
    set out v(out_$output)

    set lines {}
    lappend lines "alterparam ramp=[format %.6g $ramp]"
    lappend lines "alterparam window=[format %.6g $window]"
    lappend lines "alterparam cl=[format %.6g [expr {$load * 1e-12}]]"
    lappend lines "reset"
    lappend lines "tran [format %.4g [expr {$stop / 2000}]] [format %.6g $stop] 0 [format %.4g $step]"
    foreach {edge in_edge out_edge from to} [list 1 rise $first_edge $start $second \
                                                2 fall $second_edge $second $stop] {
        set td [format %.6g $from]
        set end [format %.6g [expr {$to * (1 - 1e-6)}]]
        lappend lines "meas tran d$edge trig $in val=$half td=$td $in_edge=1 targ $out val=$half td=$td $out_edge=1"
        if {$out_edge eq "rise"} {
            lappend lines "meas tran s$edge trig $out val=$low td=$td rise=1 targ $out val=$high td=$td rise=1"
        } else {
            lappend lines "meas tran s$edge trig $out val=$high td=$td fall=1 targ $out val=$low td=$td fall=1"
        }
        lappend lines "meas tran q$edge integ i(vin) from=$td to=$end"
        lappend lines "meas tran e$edge integ i(vpwr) from=$td to=$end"
    }
    lappend lines "echo \"point $key \$&d1 \$&s1 \$&q1 \$&e1 \$&d2 \$&s2 \$&q2 \$&e2\""
    return $lines
}

# Deck of one arc: each point is {key slew load state}
proc char::arc_deck {cell corner pin output sense points} {
    set info [cell_info $cell]
    set netlist [read_netlist [file join $char::root build extracted $cell.spice] $cell]
    set lines [header "$cell $pin to $output at $corner" $cell $corner]

    # Trapezoidal steps ring on settled nodes across a long window and bend
    # the charge integrals, so the transients use Gear integration
    lappend lines ".option method=gear"
    lappend lines ".param ramp=1n window=1u cl=1f"
    foreach side [dict get $info inputs] {
        if {$side eq $pin} {
            lappend lines "Vin in_$pin 0 pwl(0 0 {ramp} 0 {2*ramp} {vdd} {ramp+window} {vdd} {2*ramp+window} 0)"
        } else {
            lappend lines "V$side in_$side 0 {v$side}"
            lappend lines ".param v$side=0"
        }
    }
    lappend lines [instance $netlist $cell $info]
    dict for {name function} [dict get $info outputs] {
        lappend lines "Cload_$name out_$name 0 {cl}"
    }
    lappend lines ".control"
    foreach point $points {
        lassign $point key slew load state
        dict for {side value} $state {
            lappend lines "alterparam v$side=[expr {$value ? "{vdd}" : 0}]"
        }
        set lines [concat $lines [point_lines $key $pin $output $sense $slew $load $netlist $corner]]
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Deck of every input vector as an operating point, at both gmin values
proc char::leakage_deck {cell corner} {
    variable gmin
    variable gmin_low
    set info [cell_info $cell]
    set netlist [read_netlist [file join $char::root build extracted $cell.spice] $cell]
    set vdd [dict get [corner_info $corner] vdd]
    set lines [header "$cell leakage at $corner" $cell $corner]
    foreach pin [dict get $info inputs] {
        lappend lines "V$pin in_$pin 0 0"
    }
    lappend lines [instance $netlist $cell $info]

    # Transients stall at this tolerance, so only the operating points take it
    lappend lines ".option abstol=$char::abstol"
    lappend lines ".control"
    foreach {label value} [list gmin $gmin gmin_low $gmin_low] {
        lappend lines "option gmin=$value"
        set index 0
        foreach state [vectors [dict get $info inputs]] {
            dict for {pin level} $state {
                lappend lines "alter V$pin dc=[expr {$level ? $vdd : 0}]"
            }
            lappend lines "op"
            lappend lines "echo \"leakage $label.$index \$&i(vpwr)\""
            incr index
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# ------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------

# Checks an ngspice log and returns its lines that start with word.
# Every expected key must be there once, with count numbers.
proc char::results {log word keys count} {
    if {![file readable $log]} {
        fail "no ngspice log $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp {failed!|measure.*out of interval} $line]} {
            fail "$log: a measure did not trigger: [string trim $line]"
        }
        if {[regexp {^Error|rror:} $line]} {
            fail "$log: ngspice reported: [string trim $line]"
        }
    }
    set found [dict create]
    foreach line [split $text \n] {
        if {[lindex $line 0] ne $word} {
            continue
        }
        set key [lindex $line 1]
        set values [lrange $line 2 end]
        if {[llength $values] != $count} {
            fail "$log: '$line' holds [llength $values] values, not $count"
        }
        foreach value $values {
            if {![is_number $value]} {
                fail "$log: '$line' holds '$value', which is not a number"
            }
        }
        if {[dict exists $found $key]} {
            fail "$log: $word $key appears twice"
        }
        dict set found $key $values
    }
    foreach key $keys {
        if {![dict exists $found $key]} {
            fail "$log: no result for $word $key (a measure did not trigger or the run stopped)"
        }
    }
    return $found
}

# ------------------------------------------------------------------------
# Leakage numerics
# ------------------------------------------------------------------------

# Share by which a leakage moved between the two gmin values; refused
# past max_move
proc char::leakage_move {what watts watts_low} {
    variable max_move
    variable gmin
    variable gmin_low
    if {![is_number $watts] || ![is_number $watts_low]} {
        fail "$what: leakage '$watts' or '$watts_low' is not a number"
    }
    if {$watts <= 0} {
        fail "$what: VPWR sinks current ([format %.4g $watts] W)"
    }
    set moved [expr {abs($watts_low - $watts) / $watts}]
    if {$moved > $max_move} {
        fail [format "%s: leakage moved %.2f %% between gmin %g and %g, more than %g %%" \
            $what [expr {$moved * 100}] $gmin $gmin_low [expr {$max_move * 100}]]
    }
    return $moved
}

# A supply current below the reading's resolution is written but not ranked
proc char::leakage_status {amps} {
    variable resolved
    return [expr {$amps < $resolved ? "unresolved" : "resolved"}]
}

# ------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------

# Arity of each line of a table file (-1: any, at least one)
variable char::table_words {
    cell 1 corner 1 vdd 1 temp 1 area 1 index_1 5 index_2 5
    input 1 output 2
    capacitance 3 timing 4 table 29 leakage 5
}

# Reads a table file into a dict; every line must be known and complete
proc char::read_tables {path} {
    variable table_words
    if {![file readable $path]} {
        fail "no table file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set result [dict create capacitance {} timing {} table {} leakage {}]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} length]} {
            fail "$path:$number: cannot read '$line'"
        }
        set word [lindex $line 0]
        if {![dict exists $table_words $word]} {
            fail "$path:$number: unknown line '$line'"
        }
        if {$length - 1 != [dict get $table_words $word]} {
            fail "$path:$number: '$word' takes [dict get $table_words $word] values: '$line'"
        }
        set values [lrange $line 1 end]
        switch -- $word {
            cell - corner {
                dict set result $word [lindex $values 0]
            }
            input {
                dict lappend result inputs [lindex $values 0]
            }
            output {
                dict set result outputs [lindex $values 0] [lindex $values 1]
            }
            vdd - temp - area {
                number_check $path $number $values
                dict set result $word [lindex $values 0]
            }
            index_1 - index_2 {
                number_check $path $number $values
                dict set result $word $values
            }
            capacitance {
                number_check $path $number [lrange $values 1 end]
                dict set result capacitance [lindex $values 0] [lrange $values 1 end]
            }
            timing {
                lassign $values pin output sense when
                if {$sense ni {positive_unate negative_unate}} {
                    fail "$path:$number: sense '$sense' is not a unate sense"
                }
                dict lappend result timing [list $pin $output $sense $when]
            }
            table {
                lassign $values pin output sense kind
                if {$kind ni {cell_rise cell_fall rise_transition fall_transition rise_energy fall_energy}} {
                    fail "$path:$number: table kind '$kind' is unknown"
                }
                number_check $path $number [lrange $values 4 end]
                dict set result table [list $pin $output $sense $kind] [lrange $values 4 end]
            }
            leakage {
                lassign $values when watts low moved status
                number_check $path $number [list $watts $low $moved]
                if {$status ni {resolved unresolved}} {
                    fail "$path:$number: leakage status '$status' is unknown"
                }
                dict lappend result leakage [list $when $watts $status]
            }
        }
    }
    foreach {word key} {cell cell corner corner vdd vdd temp temp area area
                        index_1 index_1 index_2 index_2 input inputs output outputs} {
        if {![dict exists $result $key]} {
            fail "$path has no '$word' line"
        }
    }
    return $result
}

proc char::number_check {path number values} {
    foreach value $values {
        if {![is_number $value]} {
            fail "$path:$number: '$value' is not a number"
        }
    }
}
