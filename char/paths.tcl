# ------------------------------------------------------------------------
# paths.tcl   structural path netlists and their wire capacitances
# ------------------------------------------------------------------------

# A path runs from input port in to output port out. Input ports named lo
# or lo_* are held at 0 and every other input port at VDD. A netlist
# NAME.v may have a wire file NAME.caps beside it, whose lines "wire NET
# FF" give the routed capacitance of a net in fF.

namespace eval paths {
    variable input  in
    variable output out
}

proc paths::held_level {port} {
    return [expr {[regexp {^lo(_\w+)?$} $port] ? 0 : 1}]
}

# Module, ports {name direction}, wires, and instances {name cell pins},
# with pins a dict pin -> net ("" when left open)
proc paths::read_verilog {path} {
    if {![file readable $path]} {
        char::fail "cannot read netlist $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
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

# Wire capacitances of the netlist at path, net -> F; none without a
# wire file. Every net must be one of the design's.
proc paths::read_caps {path design} {
    set caps_path [file rootname $path].caps
    if {![file exists $caps_path]} {
        return [dict create]
    }
    if {![file readable $caps_path]} {
        char::fail "cannot read wire file $caps_path"
    }
    set handle [open $caps_path]
    set text [read $handle]
    close $handle
    set nets [concat [dict keys [dict get $design ports]] [dict get $design wires]]
    set caps [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $trimmed]
        if {[llength $words] != 3 || [lindex $words 0] ne "wire"} {
            char::fail "$caps_path:$number: cannot read '$line'"
        }
        lassign $words - net farads
        if {$net ni $nets} {
            char::fail "$caps_path:$number: $net is not a net of [dict get $design module]"
        }
        if {![char::is_number $farads] || $farads < 0} {
            char::fail "$caps_path:$number: '$farads' is not a capacitance"
        }
        if {[dict exists $caps $net]} {
            char::fail "$caps_path:$number: a second capacitance of $net"
        }
        dict set caps $net [expr {$farads * 1e-15}]
    }
    return $caps
}

# Checks the design against the catalogue and traces the path back from
# the output. Returns {stages held}: the stages in order, each a dict with
# its side state (pin -> level), and held, each held port -> level.
proc paths::trace {design} {
    variable input
    variable output
    set ports [dict get $design ports]
    foreach port [list $input $output] direction {input output} {
        if {![dict exists $ports $port] || [dict get $ports $port] ne $direction} {
            char::fail "the netlist has no $direction port $port"
        }
    }
    set held [dict create]
    dict for {port direction} $ports {
        if {$direction eq "input" && $port ne $input} {
            dict set held $port [held_level $port]
        } elseif {$direction eq "output" && $port ne $output} {
            char::fail "output port $port is not the path output $output"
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
    set net $output
    while {$net ne $input} {
        if {![dict exists $drivers $net]} {
            char::fail "net $net on the path has no driver"
        }
        lassign [dict get $drivers $net] name pin_out
        if {$name eq "port"} {
            char::fail "the path reaches input port $pin_out, which is held"
        }
        if {[llength $stages] > [llength [dict get $design instances]]} {
            char::fail "the path from $output loops"
        }
        lassign [dict get $cells $name] cell pins
        set info [char::cell_info $cell]
        set path_pins {}
        set state [dict create]
        foreach pin [dict get $info inputs] {
            set net_in [dict get $pins $pin]
            if {[dict exists $held $net_in]} {
                dict set state $pin [dict get $held $net_in]
            } else {
                lappend path_pins $pin
            }
        }
        if {[llength $path_pins] != 1} {
            char::fail "$name has [llength $path_pins] inputs off the held ports, not one"
        }
        set pin [lindex $path_pins 0]
        set function [dict get $info outputs $pin_out]
        set low [char::evaluate $function [dict get $info inputs] [dict replace $state $pin 0]]
        set high [char::evaluate $function [dict get $info inputs] [dict replace $state $pin 1]]
        if {$low == $high} {
            char::fail "$name/$pin_out does not follow $pin with the held inputs"
        }
        set fanout [expr {[dict exists $loads $net] ? [llength [dict get $loads $net]] : 0}]
        set stage [dict create instance $name cell $cell pin $pin output $pin_out net $net \
            input [dict get $pins $pin] fanout $fanout sense [expr {$high ? "positive" : "negative"}] \
            port [expr {$net eq $output}] state $state]
        set stages [linsert $stages 0 $stage]
        set net [dict get $pins $pin]
    }
    if {$stages eq ""} {
        char::fail "no cell lies between $input and $output"
    }
    return [list $stages $held]
}

# Output edge of every stage for one edge at the path input
proc paths::stage_edges {stages edge} {
    set result {}
    foreach stage $stages {
        if {[dict get $stage sense] eq "negative"} {
            set edge [expr {$edge eq "rise" ? "fall" : "rise"}]
        }
        lappend result $edge
    }
    return $result
}

# Instances whose inputs take net, as {name cell pins}
proc paths::loads_of {design net} {
    set result {}
    foreach instance [dict get $design instances] {
        lassign $instance name cell pins
        set inputs [dict get [char::cell_info $cell] inputs]
        dict for {pin connected} $pins {
            if {$connected eq $net && $pin in $inputs} {
                lappend result $instance
                break
            }
        }
    }
    return $result
}

# Deck node of one pin's net: a rail for a held port, its own node for an
# open pin, else the net
proc paths::node {instance pin net held} {
    if {$net eq ""} {
        return open_${instance}_$pin
    }
    if {[dict exists $held $net]} {
        return [expr {[dict get $held $net] ? "vpwr" : "0"}]
    }
    return $net
}

# Settling window of the stages in turn, in s, and the quickest stage's
# estimated delay. Each stage settles in settle x C x VDD / weakest
# on-current, as in the characteriser. C is the net's wire (none where
# it has no capacitance), the cell's own output node, and a quarter of
# the corner's middle load (a fanout of four of eg_inv_1) for each gate
# on the net. A stage's delay is estimated as half the swing at its
# strongest device's current.
proc paths::settle_window {stages netlists wires corner} {
    set info [char::corner_info $corner]
    set vdd [dict get $info vdd]
    set loads [dict get $info loads]
    set gate [expr {[lindex $loads [expr {[llength $loads] / 2}]] / 4.0 * 1e-12}]
    set currents [dict get $info on_current]
    set window 0.0
    set quickest ""
    foreach stage $stages {
        set netlist [dict get $netlists [dict get $stage cell]]
        set caps [dict get $netlist caps]
        set output [dict get $stage output]
        set own [expr {[dict exists $caps $output] ? [dict get $caps $output] : 0.0}]
        set net [dict get $stage net]
        set wire [expr {[dict exists $wires $net] ? [dict get $wires $net] : 0.0}]
        set load [expr {$wire + $own + max(1, [dict get $stage fanout]) * $gate}]
        set window [expr {$window + $char::settle * $load * $vdd / [char::weakest_current $netlist $corner]}]
        set strongest 0.0
        foreach device [dict get $netlist devices] {
            lassign $device model width
            set strongest [expr {max($strongest, [dict get $currents $model] * $width)}]
        }
        set estimate [expr {$load * $vdd / 2.0 / $strongest}]
        if {$quickest eq "" || $estimate < $quickest} {
            set quickest $estimate
        }
    }
    return [list $window $quickest]
}
