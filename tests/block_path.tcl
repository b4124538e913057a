#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# block_path.tcl   eg_arith8 paths, ngspice against OpenSTA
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

# Judged paths, each from an input port to an output port with the held
# ports and their levels, as a bus, a bit or a range of bits, and the
# least number of joined stages. The carry path holds add_a at 1 and
# add_b at 0 so that every slice passes its carry on. The joined path
# runs through the encoder's eg_nand3_1 cells with A and B joined, whose
# C inputs are inverters of the held requests, and is there to time
# joined inputs, so it fails without them.
set block_paths {
    carry   {input add_ci      output add_co      held {add_a 1 add_b 0}                  joined 0}
    joined  {input enc_req[1]  output enc_idx[0]  held {enc_req[0] 0 enc_req[7:2] 0}     joined 1}
}
set bound       25.0

# The maximum step is this share of the quickest stage's estimated delay.
# Against 0.1, no path delay moved by more than 0.04 % at either corner,
# and at 1.0 one moved by 0.18 %. A deck that needs more steps than
# max_steps is refused before it runs, so the run is bounded by a count
# and not by a timer.
set step_share  0.3
set max_steps   50000

proc usage {} {
    puts stderr "usage: tclsh tests/block_path.tcl trace PATH NETLIST.v"
    puts stderr "       tclsh tests/block_path.tcl simulate PATH NETLIST.v SPEF CORNER OUTFOLDER \[EXTRACTED\]"
    puts stderr "       tclsh tests/block_path.tcl sta PATH NETLIST.v SPEF LIBERTY CORNER OUTFILE"
    puts stderr "       tclsh tests/block_path.tcl compare RESULTS REPORT"
    puts stderr "       tclsh tests/block_path.tcl run NETLIST.v SPEF OUTFOLDER LIBERTY..."
    puts stderr "       tclsh tests/block_path.tcl extract PATH NETLIST.v SPEF OUTFOLDER"
    puts stderr "PATH is one of: [dict keys $::block_paths]"
    exit 2
}

proc path_definition {name} {
    if {![dict exists $::block_paths $name]} {
        char::fail "no path '$name', the paths are [join [dict keys $::block_paths] " and "]"
    }
    return [dict get $::block_paths $name]
}

# ------------------------------------------------------------------------
# Gate-level Verilog
# ------------------------------------------------------------------------

# Tokens {text line} of a Verilog file, comments and attributes removed.
# Any character outside a token and outside white space fails the file.
proc verilog_tokens {path} {
    if {![file readable $path]} {
        char::fail "cannot read netlist $path"
    }
    set text [tests::read_text $path]

    # Comments and attributes become blanks that keep their line breaks
    foreach pattern {{/\*.*?\*/} {\(\*.*?\*\)} {//[^\n]*}} {
        while {[regexp -indices $pattern $text span]} {
            lassign $span first last
            set blank [regsub -all {[^\n]} [string range $text $first $last] " "]
            set text [string replace $text $first $last $blank]
        }
    }

    set pattern {\\\S+|[A-Za-z_][A-Za-z0-9_$]*|[0-9]+'[bBhHdDoO][0-9a-fA-FxXzZ_]+|[0-9]+|[()\[\]{},;.:=]}
    set tokens {}
    set line 1
    set position 0
    foreach span [regexp -all -indices -inline $pattern $text] {
        lassign $span first last
        set gap [string range $text $position [expr {$first - 1}]]
        garbage_check $path $line $gap
        incr line [regexp -all {\n} $gap]
        lappend tokens [list [string range $text $first $last] $line]
        set position [expr {$last + 1}]
    }
    garbage_check $path $line [string range $text $position end]
    return $tokens
}

# Fails on text between tokens, naming its line
proc garbage_check {path line gap} {
    if {![regexp -indices {\S} $gap at]} {
        return
    }
    set first [lindex $at 0]
    incr line [regexp -all {\n} [string range $gap 0 $first]]
    char::fail "$path:$line: cannot read '[lindex [split [string range $gap $first end] \n] 0]'"
}

namespace eval verilog {
    variable path
    variable tokens
    variable index
}

proc verilog::peek {} {
    variable tokens
    variable index
    return [lindex $tokens $index 0]
}

proc verilog::where {} {
    variable path
    variable tokens
    variable index
    set token [lindex $tokens $index]
    if {$token eq ""} {
        return "$path: at the end"
    }
    return "$path:[lindex $token 1]: at '[lindex $token 0]'"
}

proc verilog::next {} {
    variable tokens
    variable index
    if {$index >= [llength $tokens]} {
        char::fail "[where], the file ends inside a statement"
    }
    set token [lindex $tokens $index 0]
    incr index
    return $token
}

proc verilog::expect {text} {
    if {[peek] ne $text} {
        char::fail "[where], '$text' was expected"
    }
    next
}

# Name of an identifier, escaped or plain, without its backslash
proc verilog::name {} {
    set token [next]
    if {[string index $token 0] eq "\\"} {
        return [string range $token 1 end]
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $token]} {
        incr verilog::index -1
        char::fail "[where], a name was expected"
    }
    return $token
}

proc verilog::number {} {
    set token [next]
    if {![string is digit -strict $token]} {
        incr verilog::index -1
        char::fail "[where], a number was expected"
    }
    return [scan $token %d]
}

# Optional range [msb:lsb]: {msb lsb}, or ""
proc verilog::range {} {
    if {[peek] ne "\["} {
        return ""
    }
    next
    set msb [number]
    expect :
    set lsb [number]
    expect \]
    return [list $msb $lsb]
}

proc verilog::bits_of {name range} {
    if {$range eq ""} {
        return [list $name]
    }
    lassign $range msb lsb
    set step [expr {$msb >= $lsb ? -1 : 1}]
    set bits {}
    for {set k $msb} {$k != $lsb + $step} {incr k $step} {
        lappend bits "$name\[$k\]"
    }
    return $bits
}

# Bits of one reference: name, name[k], name[msb:lsb] or {ref, ...}
proc verilog::reference {declared} {
    if {[peek] eq "\{"} {
        next
        set bits [reference $declared]
        while {[peek] eq ","} {
            next
            lappend bits {*}[reference $declared]
        }
        expect \}
        return $bits
    }
    if {[regexp {^([0-9]+)'[bB]([01]+)$} [peek] -> width digits]} {
        next
        if {[string length $digits] != $width} {
            incr verilog::index -1
            char::fail "[where], the constant does not give its $width bits"
        }
        return [lmap digit [split $digits ""] {string cat 1'b $digit}]
    }
    if {[regexp {^[0-9]+'} [peek]]} {
        char::fail "[where], only binary constants of 0 and 1 are read"
    }
    set name [name]
    if {![dict exists $declared $name]} {
        incr verilog::index -1
        char::fail "[where], $name is not declared"
    }
    set range [dict get $declared $name]
    if {[peek] ne "\["} {
        return [bits_of $name $range]
    }
    next
    set first [number]
    set last $first
    if {[peek] eq ":"} {
        next
        set last [number]
    }
    expect \]
    if {$range eq ""} {
        char::fail "[where], $name is not a bus"
    }
    lassign $range msb lsb
    foreach k [list $first $last] {
        if {$k < min($msb, $lsb) || $k > max($msb, $lsb)} {
            char::fail "[where], bit $k lies outside $name\[$msb:$lsb\]"
        }
    }
    return [bits_of $name [list $first $last]]
}

# Root of a bit in the alias forest of the assign statements
proc verilog::root {aliases bit} {
    while {[dict exists $aliases $bit]} {
        set bit [dict get $aliases $bit]
    }
    return $bit
}

# Reads one module into a dict: module, ports (bit -> direction), nets
# (net -> the names that it carries), instances {name cell pins} with pins
# a dict pin -> net ("" when open), and physical (instances that connect
# nothing, such as taps and fill). Nets joined by assign take the port's
# name where one of them is a port.
proc read_block {path} {
    set verilog::path $path
    set verilog::tokens [verilog_tokens $path]
    set verilog::index 0

    verilog::expect module
    set module [verilog::name]
    set header {}
    verilog::expect (
    if {[verilog::peek] ne ")"} {
        lappend header [verilog::name]
        while {[verilog::peek] eq ","} {
            verilog::next
            lappend header [verilog::name]
        }
    }
    verilog::expect )
    verilog::expect ";"

    set declared [dict create]
    set directions [dict create]
    set assigns {}
    set instances {}
    set names [dict create]
    while {[set word [verilog::peek]] ne "endmodule"} {
        switch -- $word {
            input - output - inout - wire {
                verilog::next
                set range [verilog::range]
                while 1 {
                    set name [verilog::name]
                    if {[dict exists $declared $name] && [dict get $declared $name] ne $range} {
                        incr verilog::index -1
                        char::fail "[verilog::where], $name is declared again with another range"
                    }
                    if {$word ne "wire"} {
                        if {[dict exists $directions $name]} {
                            incr verilog::index -1
                            char::fail "[verilog::where], $name is declared twice as a port"
                        }
                        dict set directions $name $word
                    }
                    dict set declared $name $range
                    if {[verilog::peek] ne ","} {
                        break
                    }
                    verilog::next
                }
                verilog::expect ";"
            }
            assign {
                verilog::next
                set left [verilog::reference $declared]
                verilog::expect =
                set right [verilog::reference $declared]
                if {[llength $left] != [llength $right]} {
                    char::fail "[verilog::where], the assign joins [llength $left] bits to [llength $right]"
                }
                verilog::expect ";"
                lappend assigns {*}[lmap one $left other $right {list $one $other}]
            }
            "" {
                char::fail "$path: the file ends before endmodule"
            }
            default {
                if {$word in {reg tri supply0 supply1 parameter always initial}} {
                    char::fail "[verilog::where], '$word' is not read by this check"
                }
                set cell [verilog::name]
                set name [verilog::name]
                if {[dict exists $names $name]} {
                    incr verilog::index -1
                    char::fail "[verilog::where], instance $name appears twice"
                }
                dict set names $name 1
                set pins [dict create]
                verilog::expect (
                while {[verilog::peek] eq "."} {
                    verilog::next
                    set pin [verilog::name]
                    if {[dict exists $pins $pin]} {
                        char::fail "[verilog::where], $name connects $pin twice"
                    }
                    verilog::expect (
                    set bits {}
                    if {[verilog::peek] ne ")"} {
                        set bits [verilog::reference $declared]
                    }
                    verilog::expect )
                    if {[llength $bits] > 1} {
                        char::fail "[verilog::where], $name/$pin connects [llength $bits] bits"
                    }
                    dict set pins $pin [lindex $bits 0]
                    if {[verilog::peek] ne ","} {
                        break
                    }
                    verilog::next
                }
                if {[verilog::peek] ne ")"} {
                    char::fail "[verilog::where], $name has a connection that is not by name"
                }
                verilog::expect )
                verilog::expect ";"
                lappend instances [list $name $cell $pins]
            }
        }
    }
    verilog::next
    if {$verilog::index != [llength $verilog::tokens]} {
        char::fail "[verilog::where], the file holds more than one module"
    }
    if {[lsort $header] ne [lsort [dict keys $directions]]} {
        char::fail "$path: the port list {$header} does not match the declared ports {[dict keys $directions]}"
    }

    # Port bits, then the nets that assign joins
    set ports [dict create]
    dict for {name direction} $directions {
        foreach bit [verilog::bits_of $name [dict get $declared $name]] {
            dict set ports $bit $direction
        }
    }
    set aliases [dict create]
    foreach pair $assigns {
        lassign $pair one other
        set one [verilog::root $aliases $one]
        set other [verilog::root $aliases $other]
        if {$one eq $other} {
            continue
        }
        if {[dict exists $ports $one] && [dict exists $ports $other]} {
            char::fail "$path: assign joins ports $one and $other"
        }
        if {[dict exists $ports $one]} {
            dict set aliases $other $one
        } else {
            dict set aliases $one $other
        }
    }
    set nets [dict create]
    dict for {name range} $declared {
        foreach bit [verilog::bits_of $name $range] {
            dict lappend nets [verilog::root $aliases $bit] $bit
        }
    }
    set connected {}
    set physical {}
    foreach instance $instances {
        lassign $instance name cell pins
        set pins [dict map {pin bit} $pins {
            expr {$bit eq "" ? "" : [verilog::root $aliases $bit]}
        }]
        if {[llength [lsearch -all -inline -not -exact [dict values $pins] ""]] == 0} {
            lappend physical [list $name $cell]
        } else {
            lappend connected [list $name $cell $pins]
        }
    }
    return [dict create module $module ports $ports nets $nets instances $connected \
        physical $physical]
}

# ------------------------------------------------------------------------
# SPEF
# ------------------------------------------------------------------------

# A SPEF name as the netlist spells it: escapes removed
proc spef_name {name} {
    return [regsub -all {\\(.)} $name {\1}]
}

# Capacitance unit words in farads
set spef_units {FF 1e-15 PF 1e-12 NF 1e-9 UF 1e-6}

# Reads a SPEF file into a dict: design, and nets, each net name ->
# {total_farads line}. Every line must be read.
proc read_spef {path} {
    if {![file readable $path]} {
        char::fail "cannot read SPEF $path"
    }
    set header {*SPEF *DESIGN *DATE *VENDOR *PROGRAM *VERSION *DESIGN_FLOW
                *DIVIDER *DELIMITER *BUS_DELIMITER *T_UNIT *R_UNIT *L_UNIT
                *POWER_NETS *GROUND_NETS}
    set map [dict create]
    set nets [dict create]
    set unit ""
    set design ""
    set section header
    set number 0
    foreach line [split [tests::read_text $path] \n] {
        incr number
        set where "$path:$number"
        regsub {//.*$} $line "" line
        set words [regexp -all -inline {\S+} $line]
        if {$words eq ""} {
            continue
        }
        set head [lindex $words 0]

        # Keywords that open a section or stand alone
        if {$head in $header} {
            if {$section ni {header map}} {
                char::fail "$where: $head after the header"
            }
            if {$head eq "*DESIGN"} {
                set design [string trim [lindex $words 1] \"]
            }
            continue
        }
        switch -- $head {
            *C_UNIT {
                lassign $words - scale word
                set word [string toupper $word]
                if {[llength $words] != 3 || ![char::is_number $scale] || ![dict exists $::spef_units $word]} {
                    char::fail "$where: cannot read '$line'"
                }
                set unit [expr {$scale * [dict get $::spef_units $word]}]
                continue
            }
            *NAME_MAP - *PORTS {
                if {$section ni {header map}} {
                    char::fail "$where: $head in the wrong place"
                }
                set section [expr {$head eq "*NAME_MAP" ? "map" : "ports"}]
                continue
            }
            *D_NET {
                if {$section ni {header map ports between}} {
                    char::fail "$where: *D_NET inside another net"
                }
                if {[llength $words] != 3 || ![char::is_number [lindex $words 2]]} {
                    char::fail "$where: cannot read '$line'"
                }
                if {$unit eq ""} {
                    char::fail "$where: *D_NET before *C_UNIT"
                }
                set net [lindex $words 1]
                if {[regexp {^\*[0-9]+$} $net]} {
                    if {![dict exists $map $net]} {
                        char::fail "$where: $net is not in the name map"
                    }
                    set net [dict get $map $net]
                }
                set net [spef_name $net]
                if {[dict exists $nets $net]} {
                    char::fail "$where: a second *D_NET of $net"
                }
                dict set nets $net [list [expr {[lindex $words 2] * $unit}] $number]
                set pins {}
                set parents [dict create]
                set section net
                continue
            }
            *CONN - *CAP - *RES {
                if {$section ni {net conn cap res}} {
                    char::fail "$where: $head outside a *D_NET"
                }
                set section [string tolower [string range $head 1 end]]
                continue
            }
            *END {
                if {$section ni {net conn cap res}} {
                    char::fail "$where: *END outside a *D_NET"
                }
                spef_reach_check $where $net $pins $parents
                set section between
                continue
            }
            *R_NET - *D_PNET - *R_PNET - *INDUC {
                char::fail "$where: '$head' is not read by this check"
            }
        }

        # Lines of the current section
        switch -- $section {
            map {
                if {[llength $words] != 2 || ![regexp {^\*[0-9]+$} $head]} {
                    char::fail "$where: cannot read '$line'"
                }
                dict set map $head [lindex $words 1]
            }
            ports {
                if {[llength $words] < 2 || [lindex $words 1] ni {I O B}} {
                    char::fail "$where: cannot read '$line'"
                }
            }
            conn {
                if {$head ni {*P *I *N} || [llength $words] < 2} {
                    char::fail "$where: cannot read '$line'"
                }
                if {$head ne "*N"} {
                    lappend pins [lindex $words 1]
                }
            }
            cap {
                set count [llength $words]
                if {$count ni {3 4} || ![string is digit -strict $head]
                        || ![char::is_number [lindex $words end]]} {
                    char::fail "$where: cannot read '$line'"
                }
            }
            res {
                if {[llength $words] != 4 || ![string is digit -strict $head]
                        || ![char::is_number [lindex $words end]]} {
                    char::fail "$where: cannot read '$line'"
                }
                set one [spef_root $parents [lindex $words 1]]
                set other [spef_root $parents [lindex $words 2]]
                if {$one ne $other} {
                    dict set parents $one $other
                }
            }
            default {
                char::fail "$where: cannot read '$line'"
            }
        }
    }
    if {$section ni {between header map ports}} {
        char::fail "$path is truncated: it ends inside a *D_NET"
    }
    if {$design eq ""} {
        char::fail "$path names no *DESIGN"
    }
    return [dict create design $design nets $nets]
}

proc spef_root {parents node} {
    while {[dict exists $parents $node]} {
        set node [dict get $parents $node]
    }
    return $node
}

# OpenSTA leaves out the capacitance of a pin that no resistor joins to
# the rest of its net, while the deck takes the net's total with every
# gate, so such a net fails
proc spef_reach_check {where net pins parents} {
    set first [spef_root $parents [lindex $pins 0]]
    foreach pin [lrange $pins 1 end] {
        if {[spef_root $parents $pin] ne $first} {
            char::fail "$where: no resistor of net $net joins [lindex $pins 0] and $pin"
        }
    }
}

# Total capacitance of a net of the netlist, in F, under any of its names
proc net_capacitance {design spef spef_path net} {
    set found {}
    foreach name [dict get $design nets $net] {
        if {[dict exists $spef nets $name]} {
            lappend found $name
        }
    }
    if {[llength $found] == 0} {
        char::fail "$spef_path has no *D_NET for net $net"
    }
    if {[llength $found] > 1} {
        char::fail "$spef_path holds net $net twice, as [join $found " and "]"
    }
    return [lindex [dict get $spef nets [lindex $found 0]] 0]
}

# ------------------------------------------------------------------------
# The path
# ------------------------------------------------------------------------

# Held port bits of a path -> level
proc held_ports {ports definition} {
    set held [dict create]
    foreach {entry level} [dict get $definition held] {
        if {$level ni {0 1}} {
            char::fail "held port $entry takes level '$level', not 0 or 1"
        }
        if {![regexp {^([^\[\]:]+)(?:\[([0-9]+)(?::([0-9]+))?\])?$} $entry -> bus first last]} {
            char::fail "cannot read held port '$entry'"
        }
        if {$first eq ""} {
            set bits {}
            foreach bit [dict keys $ports] {
                if {[regsub {\[[0-9]+\]$} $bit ""] eq $bus} {
                    lappend bits $bit
                }
            }
        } else {
            if {$last eq ""} {
                set last $first
            }
            set bits [verilog::bits_of $bus [list [scan $first %d] [scan $last %d]]]
        }
        if {$bits eq ""} {
            char::fail "the netlist has no port $entry"
        }
        foreach bit $bits {
            if {![dict exists $ports $bit]} {
                char::fail "the netlist has no port $bit"
            }
            if {[dict get $ports $bit] ne "input"} {
                char::fail "held port $bit is not an input"
            }
            if {[dict exists $held $bit] && [dict get $held $bit] != $level} {
                char::fail "port $bit is held at both levels"
            }
            dict set held $bit $level
        }
    }
    set input [dict get $definition input]
    if {[dict exists $held $input]} {
        char::fail "the path input $input is held"
    }
    return $held
}

# Adds to held every net whose driver has all its inputs held, until no
# net is added
proc propagate_held {cells held} {
    set added 1
    while {$added} {
        set added 0
        dict for {name entry} $cells {
            lassign $entry cell pins
            set info [char::cell_info $cell]
            set state [dict create]
            set fixed 1
            foreach pin [dict get $info inputs] {
                set net [dict get $pins $pin]
                if {![dict exists $held $net]} {
                    set fixed 0
                    break
                }
                dict set state $pin [dict get $held $net]
            }
            if {!$fixed} {
                continue
            }
            dict for {output function} [dict get $info outputs] {
                set net [dict get $pins $output]
                if {$net ne "" && ![dict exists $held $net]} {
                    dict set held $net [char::evaluate $function [dict get $info inputs] $state]
                    set added 1
                }
            }
        }
    }
    return $held
}

# Traces a path back from its output through cells whose other inputs
# are held. A stage may take the path net on two or more input pins,
# which are then joined. Returns a dict: stages in order, the count of
# joined stages, held (net -> level, with the constants and the nets that
# held ports fix), cases (the held port bits -> level), and loads
# (instances on a path net that are not stages).
proc trace_block {design definition} {
    set ports [dict get $design ports]
    set path_input [dict get $definition input]
    set path_output [dict get $definition output]
    foreach port [list $path_input $path_output] direction {input output} {
        if {![dict exists $ports $port] || [dict get $ports $port] ne $direction} {
            char::fail "the netlist has no $direction port $port"
        }
    }
    set cases [held_ports $ports $definition]

    # Drivers and loads of every net
    set drivers [dict create]
    set loads [dict create]
    set cells [dict create]
    dict for {port direction} $ports {
        if {$direction eq "input"} {
            dict set drivers $port [list port $port]
        }
    }
    foreach instance [dict get $design instances] {
        lassign $instance name cell pins
        set info [char::cell_info $cell]
        set inputs [dict get $info inputs]
        set outputs [dict keys [dict get $info outputs]]
        foreach pin [dict keys $pins] {
            if {$pin ni $inputs && $pin ni $outputs} {
                char::fail "$name connects $pin, but $cell has {[concat $inputs $outputs]}"
            }
        }

        # An output that the netlist leaves out is open
        foreach pin [concat $inputs $outputs] {
            if {![dict exists $pins $pin]} {
                dict set pins $pin ""
            }
        }
        dict set cells $name [list $cell $pins]
        dict for {pin net} $pins {
            if {$net eq ""} {
                if {$pin in $inputs} {
                    char::fail "input $pin of $name is left open"
                }
            } elseif {$pin in $inputs} {
                dict lappend loads $net [list $name $pin]
            } else {
                if {[dict exists $drivers $net]} {
                    char::fail "net $net has two drivers"
                }
                dict set drivers $net [list $name $pin]
            }
        }
    }
    set held [propagate_held $cells [dict merge [dict create 1'b0 0 1'b1 1] $cases]]

    # Back from the output to the input
    set stages {}
    set net $path_output
    while {$net ne $path_input} {
        if {[dict exists $held $net]} {
            char::fail "net $net on the path is held at [dict get $held $net] by the held ports"
        }
        if {![dict exists $drivers $net]} {
            char::fail "net $net on the path has no driver"
        }
        lassign [dict get $drivers $net] name output
        if {$name eq "port"} {
            char::fail "the path reaches input port $output, which is not $path_input"
        }
        if {[llength $stages] > [dict size $cells]} {
            char::fail "the path from $path_output loops"
        }
        lassign [dict get $cells $name] cell pins
        set info [char::cell_info $cell]
        set inputs [dict get $info inputs]

        # Pins that are not held, by their nets
        set state [dict create]
        set free [dict create]
        set side {}
        foreach pin $inputs {
            set input [dict get $pins $pin]
            if {[dict exists $held $input]} {
                dict set state $pin [dict get $held $input]
                lappend side [list $pin $input [dict get $held $input]]
            } else {
                dict lappend free $input $pin
            }
        }
        if {[dict size $free] != 1} {
            set named [lmap {input on} $free {string cat [join $on +] " on " $input}]
            char::fail "$name has [dict size $free] inputs that are not held ([join $named ", "]), not one"
        }
        lassign $free input joined
        set function [dict get $info outputs $output]
        foreach level {0 1} {
            set vector $state
            foreach pin $joined {
                dict set vector $pin $level
            }
            set out($level) [char::evaluate $function $inputs $vector]
        }
        set low $out(0)
        set high $out(1)
        if {$low == $high} {
            char::fail "$name/$output does not follow [join $joined +] with the held inputs"
        }
        set fanout [expr {[dict exists $loads $net] ? [llength [dict get $loads $net]] : 0}]
        set stages [linsert $stages 0 [dict create instance $name cell $cell pins $pins \
            pin [join $joined +] joined $joined side $side output $output input $input \
            net $net fanout $fanout sense [expr {$high ? "positive" : "negative"}]]]
        set net $input
    }
    if {$stages eq ""} {
        char::fail "no cell lies between $path_input and $path_output"
    }
    set joined [llength [lsearch -all -regexp [lmap stage $stages {dict get $stage pin}] {\+}]]
    if {$joined < [dict get $definition joined]} {
        char::fail "the path from $path_input passes $joined joined stages, fewer than [dict get $definition joined]"
    }

    # Cells off the path on its nets; their inputs are path nets or held
    set path_nets [concat [list $path_input] [lmap stage $stages {dict get $stage net}]]
    set names [lmap stage $stages {dict get $stage instance}]
    set off {}
    foreach net [lrange $path_nets 1 end] {
        if {![dict exists $loads $net]} {
            continue
        }
        foreach load [dict get $loads $net] {
            lassign $load name pin
            if {$name in $names || $name in $off} {
                continue
            }
            lassign [dict get $cells $name] cell pins
            foreach input [dict get [char::cell_info $cell] inputs] {
                set other [dict get $pins $input]
                if {$other ni $path_nets && ![dict exists $held $other]} {
                    char::fail "$name/$input, off the path, connects $other, which is neither on the path nor held"
                }
            }
            lappend off $name
        }
    }
    set loaded [lmap name $off {
        lassign [dict get $cells $name] cell pins
        dict create instance $name cell $cell pins $pins
    }]
    return [dict create stages $stages joined $joined held $held cases $cases loads $loaded]
}

# Routed capacitance of every output net of a cell in the deck. Gates on
# a net that is not on the path are not placed, so such a net carries
# its wire alone.
proc deck_capacitances {design trace spef spef_path} {
    if {[dict get $spef design] ne [dict get $design module]} {
        char::fail "$spef_path is of design [dict get $spef design], the netlist of [dict get $design module]"
    }
    set caps [dict create]
    foreach instance [concat [dict get $trace stages] [dict get $trace loads]] {
        set pins [dict get $instance pins]
        foreach output [dict keys [dict get [char::cell_info [dict get $instance cell]] outputs]] {
            set net [dict get $pins $output]
            if {$net ne "" && ![dict exists $caps $net]} {
                dict set caps $net [net_capacitance $design $spef $spef_path $net]
            }
        }
    }
    return $caps
}

# Reads the netlist and the SPEF and traces the path; the trace gains
# caps, each deck net -> F
proc read_inputs {definition netlist spef_path} {
    set design [read_block $netlist]
    set spef [read_spef $spef_path]
    set trace [trace_block $design $definition]
    dict set trace caps [deck_capacitances $design $trace $spef $spef_path]
    return [list $design $trace]
}

# Prints the traced path: one line per stage with its side inputs, then
# the loads off the path
proc print_trace {name netlist} {
    set definition [path_definition $name]
    set design [read_block $netlist]
    set trace [trace_block $design $definition]
    set stages [dict get $trace stages]
    set index 0
    foreach stage $stages {
        incr index
        set side [lmap one [dict get $stage side] {join $one :}]
        puts [format "stage %-2d %-30s %-10s %-4s %-14s %-4s %-14s %-8s %s" $index \
            [dict get $stage instance] [dict get $stage cell] [dict get $stage pin] \
            [dict get $stage input] [dict get $stage output] [dict get $stage net] \
            [dict get $stage sense] [join $side]]
    }
    foreach load [dict get $trace loads] {
        puts [format "load     %-30s %s" [dict get $load instance] [dict get $load cell]]
    }
    puts "block_path: $name path of $netlist from [dict get $definition input] to\
        [dict get $definition output], [llength $stages] stages, [dict get $trace joined] joined"
}

# ------------------------------------------------------------------------
# Structural path
# ------------------------------------------------------------------------

# A block name as a plain Verilog name, each run of other characters
# made one underscore
proc plain_name {name} {
    return [string trim [regsub -all {[^A-Za-z0-9_]+} $name _] _]
}

# Writes the path as a netlist of tests/path_check.tcl, FOLDER/NAME.v, and
# the routed capacitance of each of its nets as FOLDER/NAME.caps. The cells
# are those of the deck. Held inputs take the ports hi and lo, and every
# other output of a cell is a wire that carries its routed capacitance
# alone, as in the deck.
proc extract_path {name netlist spef_path folder} {
    set definition [path_definition $name]
    set design [read_block $netlist]
    set spef [read_spef $spef_path]
    set trace [trace_block $design $definition]
    if {[dict get $trace joined] > 0} {
        char::fail "the $name path has joined stages, which tests/path_check.tcl cannot trace"
    }
    set caps [deck_capacitances $design $trace $spef $spef_path]
    set held [dict get $trace held]
    set input [dict get $definition input]
    set output [dict get $definition output]
    set module [dict get $design module]

    # Names: the path ends and the held levels take the ports
    set nets [dict create $input in $output out]
    set used [dict create in $input out $output hi "port hi" lo "port lo"]
    set levels {}
    set lines {}
    set instances {}
    set count 0
    foreach instance [concat [dict get $trace stages] [dict get $trace loads]] {
        set cell [dict get $instance cell]
        set info [char::cell_info $cell]
        set inputs [dict get $info inputs]
        set connections {}
        foreach pin [concat $inputs [dict keys [dict get $info outputs]]] {
            set net [dict get $instance pins $pin]
            if {$net eq ""} {
                lappend connections ".$pin\()"
                continue
            }
            if {$pin in $inputs && [dict exists $held $net]} {
                set level [dict get $held $net]
                lappend levels $level
                lappend connections ".$pin\([expr {$level ? "hi" : "lo"}])"
                continue
            }
            if {![dict exists $nets $net]} {
                set plain [plain_name $net]
                if {[dict exists $used $plain]} {
                    char::fail "nets $net and [dict get $used $plain] would both be $plain"
                }
                dict set used $plain $net
                dict set nets $net $plain
            }
            lappend connections ".$pin\([dict get $nets $net])"
        }
        set plain [plain_name [dict get $instance instance]]
        if {[dict exists $instances $plain]} {
            char::fail "instances [dict get $instance instance] and [dict get $instances $plain] would both be $plain"
        }
        dict set instances $plain [dict get $instance instance]
        set role [expr {[dict exists $instance pin] ? "stage [incr count]" : "load"}]
        lappend lines [list $cell $plain [join $connections ", "] "$role: [dict get $instance instance]"]
    }
    set ports [list in {*}[expr {1 in $levels ? "hi" : ""}] {*}[expr {0 in $levels ? "lo" : ""}] out]

    # Netlist
    set header [list "written by tests/block_path.tcl extract $name from the block $module" \
        "in $netlist with the routed parasitics of $spef_path"]
    set text [list "// $name.v, [lindex $header 0]" "// [lindex $header 1]"]
    lappend text "" "module path_$name ([join $ports ", "]);"
    foreach port $ports {
        lappend text [format "    %-6s %s;" [expr {$port eq "out" ? "output" : "input"}] $port]
    }
    foreach plain [dict values $nets] {
        if {$plain ni $ports} {
            lappend text "    wire   $plain;"
        }
    }
    set width [tcl::mathfunc::max {*}[lmap line $lines {string length [lindex $line 0]}]]
    foreach line $lines {
        lassign $line cell plain connections role
        lappend text "" "    // $role" [format "    %-*s %s (%s);" $width $cell $plain $connections]
    }
    lappend text "endmodule"

    # Capacitance of every net, the input's as well
    dict set caps $input [net_capacitance $design $spef $spef_path $input]
    set wires [list "# $name.caps, [lindex $header 0]" "# [lindex $header 1]" \
        "# Each net's total capacitance in fF"]
    dict for {net plain} $nets {
        lappend wires [format "wire %s %.6g" $plain [expr {[dict get $caps $net] * 1e15}]]
    }

    file mkdir $folder
    tests::write_text [file join $folder $name.v] [join $text \n]\n
    tests::write_text [file join $folder $name.caps] [join $wires \n]\n
    puts "block_path: wrote the $name path of $netlist, [llength $lines] cells and\
        [dict size $nets] nets, to [file join $folder $name].v and .caps"
}

# ------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------

# Deck node of a net: a rail for held nets, else the name with every
# character that ngspice could misread replaced. A net that the held
# ports fix through a cell is a rail too, so its driver is left out.
proc deck_node {net held} {
    if {[dict exists $held $net]} {
        return [expr {[dict get $held $net] ? "vpwr" : "0"}]
    }
    return n_[regsub -all {[^A-Za-z0-9_]} $net _]
}

proc block_deck {name design trace netlists paths corner} {
    set definition [path_definition $name]
    set vdd [dict get [char::corner_info $corner] vdd]
    set held [dict get $trace held]
    set stages [dict get $trace stages]
    lassign [deck_timing $stages $netlists [dict get $trace caps] $corner $::step_share] start second stop step
    set steps [expr {$stop / $step}]
    if {$steps > $::max_steps} {
        char::fail [format "the deck at %s asks for %.0f steps, more than %d" $corner $steps $::max_steps]
    }

    # Two nets must not meet in one node
    set nodes [dict create]
    foreach instance [concat $stages [dict get $trace loads]] {
        foreach net [dict values [dict get $instance pins]] {
            if {$net eq "" || [dict exists $held $net]} {
                continue
            }
            set node [deck_node $net $held]
            if {[dict exists $nodes $node] && [dict get $nodes $node] ne $net} {
                char::fail "nets [dict get $nodes $node] and $net would share deck node $node"
            }
            dict set nodes $node $net
        }
    }

    set lines [deck_header "[dict get $design module] $name path at $corner" $corner block_path $paths]
    set input [deck_node [dict get $definition input] $held]
    lappend lines [input_source input $input $corner $start $second]

    # Stages, then the cells off the path that load its nets
    foreach {kind prefix} {stages s loads l} {
        set index 0
        foreach instance [dict get $trace $kind] {
            incr index
            set cell [dict get $instance cell]
            lappend lines "* [string trimright $kind s] $index: [dict get $instance instance]"
            lappend lines "X$prefix$index [join [deck_pins [dict get $instance pins] $netlists $cell $held $prefix$index]] $cell"
        }
    }

    # Routed capacitance of every output net, lumped
    set index 0
    dict for {net farads} [dict get $trace caps] {
        incr index
        lappend lines "* $net"
        lappend lines [format "Cnet%d %s 0 %.6g" $index [deck_node $net $held] $farads]
    }

    set output v([deck_node [dict get $definition output] $held])
    lappend lines {*}[deck_control $stop $step]
    set keys {}
    foreach edge {rise fall} from [list $start $second] {
        set td [format %.6g $from]
        set edges [paths::stage_edges $stages $edge]
        lappend lines {*}[edge_measures path/$edge path_$edge v($input) $edge \
            $output [lindex $edges end] $td $vdd]
        lappend keys path/$edge
        set in_edge $edge
        set index 0
        foreach stage $stages out_edge $edges {
            incr index
            set in v([deck_node [dict get $stage input] $held])
            set out v([deck_node [dict get $stage net] $held])
            lappend lines {*}[edge_measures stage$index/$edge ${index}_$edge $in $in_edge $out $out_edge $td $vdd]
            lappend keys stage$index/$edge
            set in_edge $out_edge
        }
    }
    lappend lines ".endc" ".end"
    return [list [join $lines \n]\n $keys]
}

# Nodes of one cell in the deck; an open output gets its own node
proc deck_pins {pins netlists cell held prefix} {
    set map [dict map {pin net} $pins {
        expr {$net eq "" ? "open_${prefix}_$pin" : [deck_node $net $held]}
    }]
    return [char::nodes [dict get $netlists $cell] $cell $map]
}

proc plan_simulation {name netlist spef_path corner folder extracted} {
    lassign [read_inputs [path_definition $name] $netlist $spef_path] design trace
    char::corner_info $corner
    set netlists [dict create]
    set paths [dict create]
    foreach instance [concat [dict get $trace stages] [dict get $trace loads]] {
        set cell [dict get $instance cell]
        if {![dict exists $netlists $cell]} {
            set path [file normalize [file join $extracted $cell.spice]]
            dict set netlists $cell [char::read_netlist $path $cell]
            dict set paths $cell $path
        }
    }
    lassign [block_deck $name $design $trace $netlists $paths $corner] deck keys
    pool::add $folder $deck [list simulation_done $name $netlist $spef_path $design $trace $corner $keys]
}

proc simulation_done {name netlist spef_path design trace corner keys folder} {
    set found [char::results [file join $folder ngspice.log] delay $keys 2]
    set stages [dict get $trace stages]
    set lines [list "# results.txt, written by tests/block_path.tcl simulate" \
        [list netlist [file normalize $netlist]] \
        [list spef [file normalize $spef_path]] \
        [list design [dict get $design module]] \
        [list name $name] \
        [list corner $corner] \
        [list slew [middle [dict get [char::corner_info $corner] slews]]]]
    foreach edge {rise fall} {
        set edges [paths::stage_edges $stages $edge]
        lassign [dict get $found path/$edge] delay slew
        lappend lines [list path $edge [lindex $edges end] \
            [format %.6g [expr {$delay * 1e9}]] [format %.6g [expr {$slew * 1e9}]]]
        set index 0
        foreach stage $stages out_edge $edges {
            incr index
            lassign [dict get $found stage$index/$edge] delay slew
            lappend lines [list stage [dict get $stage instance] [dict get $stage cell] \
                [dict get $stage pin] $edge $out_edge [format %.6g [expr {$delay * 1e9}]] \
                [format %.6g [expr {$slew * 1e9}]]]
        }
    }
    tests::write_text [file join $folder results.txt] [join $lines \n]\n
}

# ------------------------------------------------------------------------
# OpenSTA
# ------------------------------------------------------------------------

# OpenSTA makes a black box of each physical-only cell (tap, fill) of a
# routed netlist, so those warnings are expected
proc run_sta {name netlist spef_path liberty corner outfile} {
    liberty_check $liberty
    set definition [path_definition $name]
    lassign [read_inputs $definition $netlist $spef_path] design trace
    set input "\[port [list [dict get $definition input]]\]"
    set output "\[port [list [dict get $definition output]]\]"
    set slew [middle [dict get [char::corner_info $corner] slews]]
    set helpers [list \
        "proc port {name} {" \
        "    set found \[get_ports -quiet \$name\]" \
        "    if {\[llength \$found\] != 1} {" \
        "        stop \"no single port \$name\"" \
        "    }" \
        "    return \$found" \
        "}"]
    set setup [list \
        "    read_spef [list [file normalize $spef_path]]" \
        "    set_input_transition $slew $input"]
    foreach bit [lsort -dictionary [dict keys [dict get $trace cases]]] {
        lappend setup "    set_case_analysis [dict get $trace cases $bit] \[port [list $bit]\]"
    }
    set lines [sta_script block_path $liberty $netlist [dict get $design module] $helpers $setup $input $output]
    set boxes [lmap pair [dict get $design physical] {
        format "module %s not found. Creating black box for %s." {*}[lreverse $pair]
    }]
    sta_run block_path $liberty $lines $outfile $boxes
}

# ------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------

# Results file: netlist, spef, design, name, corner, slew, paths (start
# edge -> {end edge delay slew}) and stages (start edge -> list of stage
# dicts, whose pin joins the pins of a joined stage with +)
proc read_results {path} {
    set words {netlist spef design name corner slew}
    set result [read_results_file $path $words result_line [dict create paths {} stages {}]]
    foreach start {rise fall} {
        if {![dict exists $result paths $start]} {
            char::fail "$path has no path from a $start"
        }
    }
    path_definition [dict get $result name]
    return $result
}

proc result_line {where line count result} {
    switch -- [lindex $line 0] {
        path {
            if {$count != 5} {
                char::fail "$where: 'path' takes four values: '$line'"
            }
            lassign $line - start end delay slew
            edge_check $where [list $start $end]
            number_check $where [list $delay $slew]
            if {[dict exists $result paths $start]} {
                char::fail "$where: a second path from a $start"
            }
            dict set result paths $start [list $end $delay $slew]
        }
        stage {
            if {$count != 8} {
                char::fail "$where: 'stage' takes seven values: '$line'"
            }
            lassign $line - name cell pin start edge delay slew
            edge_check $where [list $start $edge]
            number_check $where [list $delay $slew]
            set stages [expr {[dict exists $result stages $start] ? [dict get $result stages $start] : {}}]
            lappend stages [dict create instance $name cell $cell pin $pin edge $edge \
                delay $delay slew $slew]
            dict set result stages $start $stages
        }
        default {
            char::fail "$where: unknown line '$line'"
        }
    }
    return $result
}

# Prints the stages with both delays, one line per edge and the summary;
# returns the count of edges beyond the bound. A joined stage is timed
# by OpenSTA through one of its pins, which must be one of those that
# ngspice drives together.
proc compare {results_path report_path} {
    set results [read_results $results_path]
    set name [dict get $results name]
    set definition [path_definition $name]
    set path_input [dict get $definition input]
    set path_output [dict get $definition output]
    set report [read_report $report_path $path_input $path_output {.+} 0]
    set corner [report_corner $results $results_path $report $report_path]

    # Both tools must time the same cells through the same pins and edges
    foreach start {rise fall} {
        set simulated [expr {[dict exists $results stages $start] ? [dict get $results stages $start] : {}}]
        set timed [lindex [dict get $report paths $start] 1]
        if {[llength $simulated] != [llength $timed]} {
            char::fail "on a $start of $path_input, OpenSTA times [llength $timed] stages and ngspice [llength $simulated]"
        }
        foreach one $simulated other $timed {
            foreach field {instance cell edge} {
                if {[dict get $one $field] ne [dict get $other $field]} {
                    char::fail "on a $start of $path_input, the $field is [dict get $other $field] in OpenSTA and [dict get $one $field] in ngspice"
                }
            }
            if {[dict get $other pin] ni [split [dict get $one pin] +]} {
                char::fail "on a $start of $path_input, the pin of [dict get $one instance] is [dict get $other pin] in OpenSTA and [dict get $one pin] in ngspice"
            }
        }
        if {[lindex [dict get $results paths $start] 0] ne [dict get [lindex $timed end] edge]} {
            char::fail "on a $start of $path_input, $path_output ends with a [lindex [dict get $results paths $start] 0] in ngspice, but OpenSTA's last stage makes a [dict get [lindex $timed end] edge]"
        }
    }

    # Stages for reference, then the judged path delays
    puts [format "%-13s %-6s %-4s %-30s %-10s %-6s %-7s %-4s %11s %11s %8s %12s %11s" \
        corner path from instance cell pins "sta pin" edge "ngspice ns" "sta ns" "error %" \
        "slew ngspice" "slew sta"]
    foreach start {rise fall} {
        foreach one [dict get $results stages $start] other [lindex [dict get $report paths $start] 1] {
            set measured [dict get $one delay]
            set error -
            if {$measured > 0} {
                set error [format %+.2f [expr {([dict get $other delay] - $measured) / $measured * 100}]]
            }
            puts [format "%-13s %-6s %-4s %-30s %-10s %-6s %-7s %-4s %11.4f %11.4f %8s %12.4f %11.4f" \
                $corner $name $start [dict get $one instance] [dict get $one cell] \
                [dict get $one pin] [dict get $other pin] [dict get $one edge] $measured \
                [dict get $other delay] $error [dict get $one slew] [dict get $other slew]]
        }
    }
    set misses 0
    set worst {}
    foreach start {rise fall} {
        set measured [lindex [dict get $results paths $start] 1]
        set timed [lindex [dict get $report paths $start] 0]
        if {$measured <= 0} {
            char::fail "the ngspice path delay on a $start, $measured ns, is not positive"
        }
        set error [expr {($timed - $measured) / $measured * 100}]
        set verdict ""
        if {abs($error) > $::bound} {
            set verdict "  beyond $::bound %"
            incr misses
        }
        puts [format "block_path: %s %s %s sta %.1f ns spice %.1f ns %+.1f %%%s" \
            $name $corner $start $timed $measured $error $verdict]
        if {$worst eq "" || abs($error) > abs([lindex $worst 1])} {
            set worst [list $start $error]
        }
    }
    puts [format "block_path: %s %s path at %s, worst edge %s at %+.2f %%, %d of 2 edges beyond %g %%" \
        [dict get $results design] $name $corner {*}$worst $misses $::bound]
    return $misses
}

# ------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------

# Every path at every corner: ngspice first, all at once, then OpenSTA and
# the comparison. A path that cannot be judged does not stop the others.
proc run_all {netlist spef_path folder liberties} {
    set corners [liberty_corners $liberties]

    pool::workers_from_env
    set broken [dict create]
    dict for {name definition} $::block_paths {
        if {[catch {
            foreach corner $corners {
                plan_simulation $name $netlist $spef_path $corner \
                    [file join $folder $name $corner] [file join $::root build extracted]
            }
        } message options]} {
            dict set broken $name [char::reason $message $options]
        }
    }
    pool::wait

    set status 0
    dict for {name definition} $::block_paths {
        set unit [file join $folder $name]
        if {![dict exists $broken $name] && [dict exists $::failures $unit]} {
            dict set broken $name [join [dict get $::failures $unit] "\nblock_path: "]
        }
        if {[dict exists $broken $name]} {
            puts "block_path: $name: [dict get $broken $name]"
            puts "block_path: the $name path cannot be judged"
            set status 2
            continue
        }
        set judged 1
        set beyond 0
        foreach corner $corners liberty $liberties {
            set report [file join $unit $corner sta.txt]
            if {[catch {
                run_sta $name $netlist $spef_path $liberty $corner $report
                compare [file join $unit $corner results.txt] $report
            } misses options]} {
                puts "block_path: $name at $corner cannot be judged: [char::reason $misses $options]"
                set judged 0
            } else {
                incr beyond $misses
            }
        }
        if {!$judged} {
            puts "block_path: the $name path cannot be judged"
            set status 2
            continue
        }
        puts "block_path: $name path of $netlist with $spef_path at [join $corners " and "],\
            $beyond of [expr {2 * [llength $corners]}] edges beyond $::bound %"
        if {$beyond > 0 && $status == 0} {
            set status 1
        }
    }
    return $status
}

proc main {arguments} {
    set mode [lindex $arguments 0]
    set arguments [lrange $arguments 1 end]
    switch -- $mode {
        trace {
            if {[llength $arguments] != 2} {
                usage
            }
            print_trace {*}$arguments
            return 0
        }
        simulate {
            if {[llength $arguments] ni {5 6}} {
                usage
            }
            lassign $arguments name netlist spef_path corner folder extracted
            if {$extracted eq ""} {
                set extracted [file join $::root build extracted]
            }
            plan_simulation $name $netlist $spef_path $corner $folder $extracted
            wait_simulations block_path
            puts "block_path: simulated the $name path of $netlist at $corner into $folder/results.txt"
            return 0
        }
        sta {
            if {[llength $arguments] != 6} {
                usage
            }
            lassign $arguments name netlist spef_path liberty corner outfile
            run_sta $name $netlist $spef_path $liberty $corner $outfile
            puts "block_path: OpenSTA report of the $name path with $liberty in $outfile"
            return 0
        }
        compare {
            if {[llength $arguments] != 2} {
                usage
            }
            return [expr {[compare {*}$arguments] > 0}]
        }
        run {
            if {[llength $arguments] < 4} {
                usage
            }
            set liberties [lassign $arguments netlist spef_path folder]
            return [run_all $netlist $spef_path $folder $liberties]
        }
        extract {
            if {[llength $arguments] != 4} {
                usage
            }
            extract_path {*}$arguments
            return 0
        }
        default {
            usage
        }
    }
}

if {[catch {main $argv} status options]} {
    set status [char::reason $status $options]
    puts "block_path: $status"
    exit 2
}
exit $status
