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
    variable shapes    [file join $root char edge_shapes.txt]
}

if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
source [file join $char::root cells library.tcl]
source [file join $char::root char corners.tcl]

proc char::fail {message} {
    return -code error -errorcode {CHAR FAIL} $message
}

# What to report of a caught error: the message of a refusal by fail, and
# the whole trace of anything else
proc char::reason {message options} {
    if {[dict get $options -errorcode] eq {CHAR FAIL}} {
        return $message
    }
    return [dict get $options -errorinfo]
}

# A finite number; Tcl takes nan and inf as doubles
proc char::is_number {value} {
    return [expr {[string is double -strict $value]
                  && ![regexp -nocase {nan|inf} $value]}]
}

# ------------------------------------------------------------------------
# Catalogue and corners
# ------------------------------------------------------------------------

# Command words to {corners words}: each --corner takes the next word.
# Returns "" for another option or a --corner with no value.
proc char::corner_arguments {words} {
    set corners {}
    set rest {}
    for {set k 0} {$k < [llength $words]} {incr k} {
        set word [lindex $words $k]
        if {$word eq "--corner"} {
            incr k
            if {$k >= [llength $words]} {
                return ""
            }
            lappend corners [lindex $words $k]
        } elseif {[string match -* $word]} {
            return ""
        } else {
            lappend rest $word
        }
    }
    return [list $corners $rest]
}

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

# Outputs that rise when pin moves to level with the side inputs in
# state. Every output carries the same load, and the supplies charge each
# one that rises, whichever output the arc measures.
proc char::rising_outputs {catalogue state pin level} {
    set inputs [dict get $catalogue inputs]
    set before [dict replace $state $pin [expr {!$level}]]
    set after  [dict replace $state $pin $level]
    set count 0
    dict for {output function} [dict get $catalogue outputs] {
        if {![evaluate $function $inputs $before] && [evaluate $function $inputs $after]} {
            incr count
        }
    }
    return $count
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

# A SPICE number with its scale suffix. The kit's own netlist gives
# widths as 650000u, which the models' scale of 1u turns into um.
proc char::spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> number suffix]
            || ![is_number $number]} {
        fail "'$text' is not a SPICE number"
    }
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    return [expr {$number * $scale}]
}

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
            if {![regexp {(?:^|\s)w=(\S+)} $line -> width]} {
                fail "$path: device without a width: $line"
            }
            lappend devices [list [string map {sky130_fd_pr__ ""} $model] [spice_number $width]]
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

# Width and height in um of one macro's SIZE in a LEF file, and the line
# that gives it
proc char::lef_size {path macro} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read LEF $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "MACRO"} {
            set inside [expr {[lindex $words 1] eq $macro}]
        } elseif {$inside && [lindex $words 0] eq "SIZE"} {
            lassign $words -> width by height
            if {$by ne "BY" || ![is_number $width] || ![is_number $height]} {
                fail "$path:$number: cannot read '$line'"
            }
            return [list $width $height $number]
        }
    }
    fail "$path holds no SIZE of macro $macro"
}

# ------------------------------------------------------------------------
# Input edge
# ------------------------------------------------------------------------

# Least points of a shape, and how far its 20 to 80 % time may be from one
# unit after rounding
variable char::shape_points  12
variable char::shape_unit    0.002

# Reads a shape file of char/edge.tcl into a dict: shares, shape CORNER
# EDGE SLEW -> times, and chosen CORNER EDGE SLEW -> {edge worst count}.
# A time is in units of the edge's own 20 to 80 % time, counted from share
# 0. Each corner has a rising and a falling row at every slew of its
# tables in char/corners.tcl.
proc char::read_shapes {path} {
    variable shape_points
    variable shape_unit
    if {![file readable $path]} {
        fail "no edge shape file $path (make edges)"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set result [dict create shape {} chosen {}]
    set number 0
    foreach line [split $text \n] {
        incr number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} {
            continue
        }
        if {[catch {llength $line}]} {
            fail "$path:$number: cannot read '$line'"
        }
        set word [lindex $line 0]
        switch -- $word {
            shares {
                number_check $path $number [lrange $line 1 end]
                dict set result shares [lrange $line 1 end]
            }
            shape {
                lassign $line - corner edge slew
                if {$edge ni {rise fall}} {
                    fail "$path:$number: edge '$edge' is neither rise nor fall"
                }
                number_check $path $number [lrange $line 3 end]
                if {[dict exists $result shape $corner $edge $slew]} {
                    fail "$path:$number: a second $edge shape of $corner at $slew ns"
                }
                dict set result shape $corner $edge $slew [lrange $line 4 end]
            }
            chosen {
                if {[llength $line] != 7} {
                    fail "$path:$number: 'chosen' takes six values: '$line'"
                }
                lassign $line - corner edge slew name worst count
                number_check $path $number [list $slew $worst $count]
                dict set result chosen $corner $edge $slew [list $name $worst $count]
            }
            default {
                fail "$path:$number: unknown line '$line'"
            }
        }
    }
    if {![dict exists $result shares]} {
        fail "$path has no 'shares' line"
    }

    # Shares from 0 to 1, rising, with 20 % and 80 % among them
    set shares [dict get $result shares]
    if {[llength $shares] < $shape_points} {
        fail "$path: [llength $shares] shares, fewer than $shape_points"
    }
    if {[lindex $shares 0] != 0 || [lindex $shares end] != 1} {
        fail "$path: shares run from [lindex $shares 0] to [lindex $shares end], not 0 to 1"
    }
    rising_check $path shares $shares
    foreach share {0.2 0.8} {
        if {[lsearch -real $shares $share] < 0} {
            fail "$path: the shares do not hold $share"
        }
    }
    if {[dict size [dict get $result shape]] == 0} {
        fail "$path holds no shape"
    }
    dict for {corner edges} [dict get $result shape] {
        set slews [lsort -real [dict get [corner_info $corner] slews]]
        foreach edge {rise fall} {
            if {![dict exists $edges $edge]} {
                fail "$path has no $edge shape of $corner"
            }
            set rows [lsort -real [dict keys [dict get $edges $edge]]]
            if {[llength $rows] != [llength $slews]
                    || [lsearch -not -exact [lmap row $rows slew $slews {expr {$row == $slew}}] 1] >= 0} {
                fail "$path: the $edge shape of $corner has rows at {$rows} ns, not at the table slews {$slews}"
            }
            dict for {slew times} [dict get $edges $edge] {
                set what "the $edge shape of $corner at $slew ns"
                if {[llength $times] != [llength $shares]} {
                    fail "$path: $what has [llength $times] times for [llength $shares] shares"
                }
                if {[lindex $times 0] != 0} {
                    fail "$path: $what starts at [lindex $times 0], not 0"
                }
                rising_check $path $what $times
                set unit [expr {[shape_time $shares $times 0.8] - [shape_time $shares $times 0.2]}]
                if {abs($unit - 1) > $shape_unit + 1e-9} {
                    fail "$path: $what takes $unit from 20 % to 80 %, not 1"
                }
            }
        }
    }
    return $result
}

proc char::rising_check {path what values} {
    for {set k 1} {$k < [llength $values]} {incr k} {
        if {[lindex $values $k] <= [lindex $values [expr {$k - 1}]]} {
            fail "$path: $what do not rise at '[lindex $values $k]'"
        }
    }
}

# Time of a share that the shape holds
proc char::shape_time {shares times share} {
    set index [lsearch -real $shares $share]
    if {$index < 0} {
        fail "share $share is not a point of the shape"
    }
    return [lindex $times $index]
}

# ------------------------------------------------------------------------
# Edge shapes of the library's paths
# ------------------------------------------------------------------------

# Shares of the written shape, and the levels read for them in a path.
# The ends are read 0.1 % short of the rails, where the edge still moves.
variable char::edge_shares {0 0.01 0.02 0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8
                            0.85 0.9 0.925 0.95 0.97 0.98 0.99 0.995 1}
variable char::edge_levels {0.001 0.01 0.02 0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8
                            0.85 0.9 0.925 0.95 0.97 0.98 0.99 0.995 0.999}

# Crossing times of the edge_levels, in s, to a shape: units of the 20 to
# 80 % time, counted from the first level
proc char::normalise_edge {what times} {
    variable edge_shares
    if {[llength $times] != [llength $edge_shares]} {
        fail "$what: [llength $times] crossing times for [llength $edge_shares] shares"
    }
    number_check $what 0 $times
    rising_check $what "crossing times" $times
    set low [shape_time $edge_shares $times 0.2]
    set high [shape_time $edge_shares $times 0.8]
    set unit [expr {$high - $low}]
    set first [lindex $times 0]
    return [lmap time $times {format %.4f [expr {($time - $first) / $unit}]}]
}

# Mean of the named shapes aligned at 50 %, counted again from share 0
proc char::mean_shape {shares named} {
    set count [dict size $named]
    if {$count == 0} {
        fail "no shape to take the mean of"
    }
    set sums [lrepeat [llength $shares] 0.0]
    dict for {name times} $named {
        set middle [shape_time $shares $times 0.5]
        set sums [lmap sum $sums time $times {expr {$sum + $time - $middle}}]
    }
    set first [expr {[lindex $sums 0] / $count}]
    return [lmap sum $sums {format %.4f [expr {$sum / $count - $first}]}]
}

# Tail of a shape: the sum of its times after 50 %, from 60 % to 99 %
proc char::tail {shares times} {
    set middle [shape_time $shares $times 0.5]
    set sum 0.0
    foreach share $shares time $times {
        if {$share >= 0.6 && $share <= 0.99} {
            set sum [expr {$sum + $time - $middle}]
        }
    }
    return $sum
}

# Names of the shapes with the shortest and the longest tail; a tie keeps
# the earlier shape
proc char::tail_extremes {shares named} {
    if {[dict size $named] == 0} {
        fail "no shape to compare tails of"
    }
    set shortest {}
    set longest {}
    dict for {name times} $named {
        set tail [tail $shares $times]
        if {$shortest eq "" || $tail < [lindex $shortest 1]} {
            set shortest [list $name $tail]
        }
        if {$longest eq "" || $tail > [lindex $longest 1]} {
            set longest [list $name $tail]
        }
    }
    return [list [lindex $shortest 0] [lindex $longest 0]]
}

# Names of the shapes at the given shares of the order by tail, from the
# shortest (0) to the longest (1), each share rounded to the nearest
# place; a tie in tail keeps the earlier shape first
proc char::tail_quantiles {shares named quantiles} {
    if {[dict size $named] == 0} {
        fail "no shape to order by tail"
    }
    set order {}
    set index 0
    dict for {name times} $named {
        lappend order [list $name [tail $shares $times] $index]
        incr index
    }
    set order [lsort -real -index 1 [lsort -integer -index 2 $order]]
    set last [expr {[llength $order] - 1}]
    set picked {}
    foreach quantile $quantiles {
        if {![is_number $quantile] || $quantile < 0 || $quantile > 1} {
            fail "share '$quantile' does not lie from 0 to 1"
        }
        set name [lindex $order [expr {round($quantile * $last)}] 0]
        if {$name ni $picked} {
            lappend picked $name
        }
    }
    return $picked
}

# Row of the table slews nearest to slew on a log scale; a tie goes to
# the lower row
proc char::nearest_row {slews slew} {
    if {![is_number $slew] || $slew <= 0} {
        fail "slew '$slew' is not a positive number"
    }
    set nearest {}
    foreach row [lsort -real $slews] {
        set distance [expr {abs(log(double($slew) / $row))}]
        if {$nearest eq "" || $distance < [lindex $nearest 1] - 1e-12} {
            set nearest [list $row $distance]
        }
    }
    return [lindex $nearest 0]
}

# The candidate to choose from errors, a dict candidate -> list of errors
# in %: of those whose greatest absolute error is within margin of the
# least, the one whose mean absolute error is least. A tie keeps the
# earlier candidate. Returns {candidate worst mean}.
proc char::least_worst {errors margin} {
    if {[dict size $errors] == 0} {
        fail "no candidate shape to choose from"
    }
    if {![is_number $margin] || $margin < 0} {
        fail "margin '$margin' is not a number of at least 0"
    }
    set scores {}
    dict for {candidate values} $errors {
        if {[llength $values] == 0} {
            fail "candidate $candidate has no error"
        }
        set worst 0.0
        set sum 0.0
        foreach value $values {
            if {![is_number $value]} {
                fail "error '$value' of candidate $candidate is not a number"
            }
            set worst [expr {max($worst, abs($value))}]
            set sum [expr {$sum + abs($value)}]
        }
        lappend scores [list $candidate $worst [expr {$sum / [llength $values]}]]
    }
    set least [lindex [lsort -real -index 1 $scores] 0 1]
    set best {}
    foreach score $scores {
        if {[lindex $score 1] <= $least + $margin + 1e-12
                && ($best eq "" || [lindex $score 2] < [lindex $best 2])} {
            set best $score
        }
    }
    return $best
}

# Shape of one edge at one corner and table slew (ns), from
# char/edge_shapes.txt: {shares times}
proc char::edge_shape {corner edge slew} {
    variable shapes
    variable shape_cache
    if {![info exists shape_cache]} {
        set shape_cache [read_shapes $shapes]
    }
    if {![dict exists $shape_cache shape $corner $edge]} {
        fail "$shapes has no $edge shape of $corner"
    }
    dict for {row times} [dict get $shape_cache shape $corner $edge] {
        if {[is_number $slew] && abs($row - $slew) <= 1e-6 * $row} {
            return [list [dict get $shape_cache shares] $times]
        }
    }
    fail "$shapes has no $edge shape of $corner at $slew ns"
}

# Length of an edge in units of its 20 to 80 % time
proc char::edge_length {corner edge slew} {
    lassign [edge_shape $corner $edge $slew] shares times
    return [lindex $times end]
}

# Points {time share-of-VDD ...} of one input edge in units of its 20 to
# 80 % time. A falling edge takes the falling shape, travelled from VDD.
proc char::edge_pairs {corner edge slew} {
    lassign [edge_shape $corner $edge $slew] shares times
    set pairs {}
    foreach share $shares time $times {
        lappend pairs $time [expr {$edge eq "rise" ? $share : 1.0 - $share}]
    }
    return $pairs
}

# PWL points {time volts ...} of one input edge that starts at start (s)
# with a 20 to 80 % time of slew (s), which must be a table slew
proc char::edge_points {corner edge start slew vdd} {
    set points {}
    foreach {time level} [edge_pairs $corner $edge [expr {$slew * 1e9}]] {
        lappend points [format %.9g [expr {$start + $time * $slew}]] \
            [format %.6g [expr {$level * $vdd}]]
    }
    return $points
}

# The same points as ngspice expressions of the parameters start and
# slew and of one time parameter per point (r0, r1 ... for a rising edge,
# f0, f1 ... for a falling one), so that alterparam moves them
proc char::edge_terms {corner edge start slew} {
    set terms {}
    set index 0
    set prefix [string index $edge 0]
    foreach {time level} [edge_pairs $corner $edge [lindex [dict get [corner_info $corner] slews] 0]] {
        lappend terms "{$start+$prefix$index*$slew}" "{[format %.6g $level]*vdd}"
        incr index
    }
    return $terms
}

# Values of edge_terms' time parameters for the row of one table slew (ns)
proc char::edge_parameters {corner edge slew} {
    set values {}
    set index 0
    set prefix [string index $edge 0]
    foreach {time level} [edge_pairs $corner $edge $slew] {
        lappend values $prefix$index=[format %.6g $time]
        incr index
    }
    return $values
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

# Nodes of an instance in port order: rails tied as the tap cell ties
# them, and every other port from the dict map
proc char::nodes {netlist cell map} {
    set nodes {}
    foreach port [dict get $netlist ports] {
        switch -- $port {
            VPWR - VPB { lappend nodes vpwr }
            VGND - VNB { lappend nodes 0 }
            default {
                if {![dict exists $map $port]} {
                    fail "$cell: port $port is neither a rail nor a pin of cells/library.tcl"
                }
                lappend nodes [dict get $map $port]
            }
        }
    }
    return $nodes
}

# The cell under test, its pins on in_PIN and out_PIN
proc char::instance {netlist cell info} {
    set map [dict create]
    foreach pin [dict get $info inputs] {
        dict set map $pin in_$pin
    }
    foreach pin [dict keys [dict get $info outputs]] {
        dict set map $pin out_$pin
    }
    return "Xdut [join [nodes $netlist $cell $map]] $cell"
}

# Transient timing of one point: the input edge's length, the window and
# the step bound. The window is settle x (load + output net) x VDD /
# weakest on-current, plus the longer of the two input edges.
proc char::timing {slew load netlist output corner} {
    variable settle
    set vdd [dict get [corner_info $corner] vdd]
    set caps [dict get $netlist caps]
    set own [expr {[dict exists $caps $output] ? [dict get $caps $output] : 0.0}]
    set span [expr {max([edge_length $corner rise $slew], [edge_length $corner fall $slew])}]
    set edge [expr {$span * $slew * 1e-9}]
    set window [expr {$settle * ($load * 1e-12 + $own) * $vdd
                      / [weakest_current $netlist $corner]}]
    set window [expr {$window + $edge}]
    set step [expr {$window / 1000.0}]
    return [list $edge $window $step]
}

# One transient: the pin rises, settles, falls and settles. The line
# "point KEY d1 s1 q1 e1 d2 s2 q2 e2" gives, for each edge, the delay,
# output slew, input charge and the charge drawn from VPWR.
proc char::point_lines {key pin output sense slew load netlist corner} {
    set vdd [dict get [corner_info $corner] vdd]
    lassign [timing $slew $load $netlist $output $corner] length window step
    set half [expr {$vdd / 2.0}]
    set low  [expr {$vdd * 0.2}]
    set high [expr {$vdd * 0.8}]
    set start $length
    set second [expr {$start + $window}]
    set stop [expr {$second + $window}]
    set first_edge  [expr {$sense eq "positive_unate" ? "rise" : "fall"}]
    set second_edge [expr {$sense eq "positive_unate" ? "fall" : "rise"}]
    set in v(in_$pin)
    set out v(out_$output)

    set lines {}
    foreach edge {rise fall} {
        foreach value [edge_parameters $corner $edge $slew] {
            lappend lines "alterparam $value"
        }
    }
    lappend lines "alterparam start=[format %.6g $start]"
    lappend lines "alterparam second=[format %.6g $second]"
    lappend lines "alterparam slew=[format %.6g [expr {$slew * 1e-9}]]"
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
    lappend lines ".param start=1n second=1u slew=1n cl=1f"
    set first [lindex [dict get [corner_info $corner] slews] 0]
    lappend lines ".param [edge_parameters $corner rise $first]"
    lappend lines ".param [edge_parameters $corner fall $first]"
    foreach side [dict get $info inputs] {
        if {$side eq $pin} {

            # The edges of char/edge_shapes.txt, each point's time set with
            # the row of the point's slew
            set rise [edge_terms $corner rise start slew]
            set fall [edge_terms $corner fall second slew]
            lappend lines "Vin in_$pin 0 pwl(0 0 [join $rise] [join $fall])"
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
# Input capacitance by delay
# ------------------------------------------------------------------------

# A gate near threshold takes less charge before the driver's 50 % point
# than its average over the swing, so the pin capacitance is the load
# capacitor that gives an eg_inv_1 driver the same delay as copies of the
# pin. The driver sees four copies, each copy's outputs carry the middle
# load, and the capacitors span these shares of the middle load, which is
# four eg_inv_1 inputs. The upper rungs take a pin that drives four
# gates of each kind (A and B of eg_fa_1).
variable char::driver         eg_inv_1
variable char::copies         4
variable char::ladder         {0.4 0.6 0.8 1.0 1.2 1.5 2.0 2.5 3.0 4.0 5.0 6.0 8.0}

# One transient per corner for every cell, so that the models load once:
# the driver's input takes the rising then the falling edge shape at the
# middle slew. Each input pin has its own driver and copies, its side
# inputs in the pin's first sensitising state. The line "match CELL.PIN
# fall rise" gives the driver's delays with the pin falling and rising,
# and "ladder K fall rise" the same into capacitor K.
proc char::capacitance_deck {cells corner} {
    variable driver
    variable copies
    variable ladder
    set corner_info [corner_info $corner]
    set vdd [dict get $corner_info vdd]
    set slew [expr {[lindex [dict get $corner_info slews] 2] * 1e-9}]
    set load [lindex [dict get $corner_info loads] 2]
    set root $char::root
    set driver_netlist [read_netlist [file join $root build extracted $driver.spice] $driver]
    lassign [timing [expr {$slew * 1e9}] $load $driver_netlist Y $corner] length window step
    set start $length
    set second [expr {$start + $window}]
    set stop [expr {$second + $window}]

    set lines [header "input capacitance at $corner" $driver $corner]
    lappend lines ".option method=gear"
    set rise [edge_points $corner rise $start $slew $vdd]
    set fall [edge_points $corner fall $second $slew $vdd]
    lappend lines "Vsource source 0 pwl(0 0 [join $rise] [join $fall])"

    set names {}
    set loads {}
    foreach cell $cells {
        set info [cell_info $cell]
        set netlist [read_netlist [file join $root build extracted $cell.spice] $cell]
        if {$cell ne $driver} {
            lappend lines ".include \"[file join $root build extracted $cell.spice]\""
        }
        foreach pin [dict get $info inputs] {
            set prefix ${cell}_$pin
            lappend lines [driver_line X${prefix}_driver source drive_$prefix $driver_netlist]
            set output [lindex [dict keys [dict get $info outputs]] 0]
            set senses [sensitising [dict get $info outputs $output] [dict get $info inputs] $pin]
            if {[dict size $senses] == 0} {
                fail "$cell: no side state makes $output follow $pin"
            }
            set state [lindex [dict values $senses] 0 0]
            for {set copy 1} {$copy <= $copies} {incr copy} {
                set map [dict create $pin drive_$prefix]
                dict for {side level} $state {
                    dict set map $side [expr {$level ? "vpwr" : 0}]
                }
                foreach port [dict keys [dict get $info outputs]] {
                    dict set map $port ${prefix}_${copy}_$port
                    lappend loads "C${prefix}_${copy}_$port ${prefix}_${copy}_$port 0 ${load}p"
                }
                lappend lines "X${prefix}_$copy [join [nodes $netlist $cell $map]] $cell"
            }
            lappend names match $cell.$pin drive_$prefix
        }
    }
    lappend lines {*}$loads
    set index 0
    foreach share $ladder {
        lappend lines [driver_line Xladder$index source ladder_$index $driver_netlist]
        lappend lines [format "Cladder%d ladder_%d 0 %.6gp" $index $index [expr {$share * $load}]]
        lappend names ladder $index ladder_$index
        incr index
    }

    set half [expr {$vdd / 2.0}]
    lappend lines ".control"
    lappend lines "tran [format %.4g [expr {$stop / 2000}]] [format %.6g $stop] 0 [format %.4g $step]"
    foreach {word key node} $names {
        lappend lines "meas tran f_$node trig v(source) val=$half td=$start rise=1 targ v($node) val=$half td=$start fall=1"
        lappend lines "meas tran r_$node trig v(source) val=$half td=$second fall=1 targ v($node) val=$half td=$second rise=1"
        lappend lines "echo \"$word $key \$&f_$node \$&r_$node\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# The driver between two nodes
proc char::driver_line {name input output netlist} {
    variable driver
    return "$name [join [nodes $netlist $driver [dict create A $input Y $output]]] $driver"
}

# Capacitance, in pF, at which the ladder's delays reach delay, between
# the two ladder points around it. capacitances and delays are in order
# of capacitance, and the delays must rise with it.
proc char::matched_capacitance {what capacitances delays delay} {
    if {[llength $capacitances] != [llength $delays] || [llength $delays] < 2} {
        fail "$what: [llength $capacitances] capacitors for [llength $delays] delays"
    }
    number_check $what 0 [concat $delays [list $delay]]
    rising_check $what "ladder delays" $delays
    for {set k 1} {$k < [llength $delays]} {incr k} {
        set low [lindex $delays [expr {$k - 1}]]
        set high [lindex $delays $k]
        if {$delay >= $low && $delay <= $high} {
            set c_low [lindex $capacitances [expr {$k - 1}]]
            set c_high [lindex $capacitances $k]
            return [expr {$c_low + ($delay - $low) / ($high - $low) * ($c_high - $c_low)}]
        }
    }
    fail [format "%s: delay %.4g s lies outside the ladder's %.4g s to %.4g s" \
        $what $delay [lindex $delays 0] [lindex $delays end]]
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
proc char::leakage_move {what value value_low} {
    variable max_move
    variable gmin
    variable gmin_low
    if {![is_number $value] || ![is_number $value_low]} {
        fail "$what: leakage '$value' or '$value_low' is not a number"
    }
    if {$value <= 0} {
        fail "$what: the leakage reading is not positive ([format %.4g $value])"
    }
    set moved [expr {abs($value_low - $value) / $value}]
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
    shares -1 edge -1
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
        set arity [dict get $table_words $word]
        if {$arity < 0 ? $length < 2 : $length - 1 != $arity} {
            fail "$path:$number: '$word' takes [expr {$arity < 0 ? "values" : "$arity values"}]: '$line'"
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
            shares {
                number_check $path $number $values
                dict set result shares $values
            }
            edge {
                lassign $values edge slew
                if {$edge ni {rise fall}} {
                    fail "$path:$number: edge '$edge' is neither rise nor fall"
                }
                number_check $path $number [lrange $values 1 end]
                if {[dict exists $result edge $edge $slew]} {
                    fail "$path:$number: a second $edge input edge at $slew ns"
                }
                dict set result edge $edge $slew [lrange $values 2 end]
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
                        index_1 index_1 index_2 index_2 input inputs output outputs
                        shares shares} {
        if {![dict exists $result $key]} {
            fail "$path has no '$word' line"
        }
    }
    foreach edge {rise fall} {
        foreach slew [dict get $result index_1] {
            if {![dict exists $result edge $edge $slew]} {
                fail "$path has no '$edge' input edge at $slew ns"
            }
            set times [dict get $result edge $edge $slew]
            if {[llength $times] != [llength [dict get $result shares]]} {
                fail "$path: the $edge input edge at $slew ns has [llength $times] times for [llength [dict get $result shares]] shares"
            }
        }
        if {[dict size [dict get $result edge $edge]] != [llength [dict get $result index_1]]} {
            fail "$path: the $edge input edge has rows at {[dict keys [dict get $result edge $edge]]} ns, not at index_1"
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
