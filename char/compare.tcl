#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# compare.tcl   library cells against their nearest kit cells
# ------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join [file dirname [file normalize [info script]]] pool.tcl]

# ngspice writes its warnings unbuffered and its echo lines in blocks, so
# each run is line-buffered to keep an operating point's warnings before
# its reading in the log
set pool::launcher "stdbuf -oL -eL"

namespace eval compare {
    variable kit_spice  $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    variable kit_lef    $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
    variable sides      {own kit kit_spice}
    variable fanout     4
    variable site       0.46
    variable band       0.1
    variable settle     $char::settle

    # Thin-oxide gate capacitance per um2 from the models' tox of
    # 4.148 nm. It only sizes the stop time of each chain.
    variable cox        8.32e-15
}

proc usage {} {
    puts stderr "usage: tclsh char/compare.tcl \[--out DIR\] \[--settle N\] --corner CORNER... CELL..."
    exit 2
}

# ------------------------------------------------------------------------
# Numbers and picks
# ------------------------------------------------------------------------

# The least and greatest of {name value} pairs; ties keep the first
proc compare::extremes {what pairs} {
    if {[llength $pairs] == 0} {
        char::fail "$what: no value to pick from"
    }
    set least {}
    set greatest {}
    foreach pair $pairs {
        lassign $pair name value
        if {![char::is_number $value]} {
            char::fail "$what: '$value' of $name is not a number"
        }
        if {$least eq "" || $value < [lindex $least 1]} {
            set least $pair
        }
        if {$greatest eq "" || $value > [lindex $greatest 1]} {
            set greatest $pair
        }
    }
    return [list $least $greatest]
}

proc compare::mean {values} {
    if {[llength $values] == 0} {
        char::fail "no value to average"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# own / kit, or not_switching where either side never switched
proc compare::ratio {own kit} {
    foreach word {not_switching unresolved} {
        if {$own eq $word || $kit eq $word} {
            return $word
        }
    }
    if {$kit == 0} {
        char::fail "the kit figure is zero, so no ratio can be taken"
    }
    return [expr {$own / $kit}]
}

# ------------------------------------------------------------------------
# Netlists and areas
# ------------------------------------------------------------------------

# The kit cell of a library cell, from cells/library.tcl
proc compare::kit_cell {cell} {
    set info [char::cell_info $cell]
    if {![dict exists $info kit] || [dict get $info kit] eq ""} {
        char::fail "$cell names no nearest kit cell in cells/library.tcl"
    }
    return [dict get $info kit]
}

# Netlist file and subcircuit of one side
proc compare::side_netlist {cell side} {
    variable kit_spice
    switch -- $side {
        own       { return [list [file join $char::root build extracted $cell.spice] $cell] }
        kit       { set kit [kit_cell $cell]
                    return [list [file join $char::root build extracted $kit.spice] $kit] }
        kit_spice { return [list $kit_spice [kit_cell $cell]] }
    }
    char::fail "side '$side' is none of own, kit and kit_spice"
}

# Gate area times Cox plus the wiring of the pin's net, in F
proc compare::pin_capacitance {netlist pin} {
    variable cox
    set total 0.0
    foreach instance [dict get $netlist instances] {
        lassign $instance name terminals model parameters
        if {[lindex $terminals 1] eq $pin} {
            foreach key {w l} {
                if {![dict exists $parameters $key]} {
                    char::fail "$name on pin $pin has no $key"
                }
            }
            set total [expr {$total + [char::spice_number [dict get $parameters w]]
                             * [char::spice_number [dict get $parameters l]] * $cox}]
        }
    }
    if {$total == 0} {
        char::fail "no gate of the netlist is on pin $pin"
    }
    set caps [dict get $netlist caps]
    if {[dict exists $caps $pin]} {
        set total [expr {$total + [dict get $caps $pin]}]
    }
    return $total
}

proc compare::area {cell side} {
    variable kit_lef
    variable site
    if {$side eq "own"} {
        lassign [char::lef_size [file join $char::root cells $cell $cell.lef] $cell] width height
    } else {
        lassign [char::lef_size $kit_lef [kit_cell $cell]] width height
    }
    return [list [format %.6g [expr {$width * $height}]] [expr {round($width / $site)}]]
}

# ------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------

# Nodes of one instance in port order, rails and pins from the map
proc compare::nodes {ports map what} {
    set nodes {}
    foreach port $ports {
        if {![dict exists $map $port]} {
            char::fail "$what: port $port is neither a rail nor a pin of cells/library.tcl"
        }
        lappend nodes [dict get $map $port]
    }
    return $nodes
}

# The compared arc {pin output sense state}: from the last input to the
# first output (CIN to COUT of eg_fa_1, the carry), with its first
# sensitising side state in vector order, the same on both sides
proc compare::arcs {cell} {
    set info [char::cell_info $cell]
    set pin [lindex [dict get $info inputs] end]
    set output [lindex [dict keys [dict get $info outputs]] 0]
    set senses [char::sensitising [dict get $info outputs $output] [dict get $info inputs] $pin]
    if {[dict size $senses] == 0} {
        char::fail "$cell: no side state makes $output follow $pin"
    }
    set sense [lindex [dict keys $senses] 0]
    return [list [list $pin $output $sense [lindex [dict get $senses $sense] 0]]]
}

# One instance of the cell in a chain, with the pin on input, output on
# output, side pins tied by state and every other output on its own node
proc compare::stage {name subcircuit ports info pin input output_pin output state supply} {
    set map [dict create VPWR $supply VPB $supply VGND 0 VNB 0 $pin $input]
    dict for {side level} $state {
        dict set map $side [expr {$level ? "vpwr" : 0}]
    }
    foreach port [dict keys [dict get $info outputs]] {
        dict set map $port [expr {$port eq $output_pin ? $output : "${name}_$port"}]
    }
    return "$name [join [nodes $ports $map $subcircuit]] $subcircuit"
}

# Timing of one side's deck: {edge window step}. Each chain's driver and
# measured stage settle in turn, each within settle x (four pins + the
# output net) x VDD / the weakest on-current, and the input edge comes
# first.
proc compare::timing {cell netlist corner arcs} {
    variable settle
    variable fanout
    set info [char::corner_info $corner]
    set vdd [dict get $info vdd]
    set slew [lindex [dict get $info slews] 2]
    set current [char::weakest_current $netlist $corner]
    set longest 0.0
    foreach arc $arcs {
        lassign $arc pin output
        set caps [dict get $netlist caps]
        set own [expr {[dict exists $caps $output] ? [dict get $caps $output] : 0.0}]
        set load [expr {$fanout * [pin_capacitance $netlist $pin] + $own}]
        set longest [expr {max($longest, $settle * $load * $vdd / $current)}]
    }
    set span [expr {max([char::edge_length $corner rise $slew], [char::edge_length $corner fall $slew])}]
    set edge [expr {$span * $slew * 1e-9}]
    set window [expr {2 * $longest + $edge}]
    return [list $edge $window [expr {$window / 1000.0}]]
}

# Levels of a chain's nodes once the source has reached level:
# {n1 n2}, each 0 or 1
proc compare::chain_levels {sense level} {
    set n1 [expr {$sense eq "positive_unate" ? $level : !$level}]
    set n2 [expr {$sense eq "positive_unate" ? $n1 : !$n1}]
    return [list $n1 $n2]
}

# The kit cell of the kit's SPICE netlist, copied with a name of its own
# so that one leakage deck holds it beside the extracted kit cell
proc compare::kit_spice_copy {cell folder} {
    variable kit_spice
    set kit [kit_cell $cell]
    if {![file readable $kit_spice]} {
        char::fail "no kit SPICE netlist $kit_spice"
    }
    set handle [open $kit_spice]
    set text [read $handle]
    close $handle
    set body {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {!$inside && $head eq ".subckt" && [lindex $words 1] eq $kit} {
            set inside 1
            lappend body [join [lreplace $words 1 1 ${kit}_spice]]
        } elseif {$inside} {
            lappend body $line
            if {$head eq ".ends"} {
                set inside 2
                break
            }
        }
    }
    if {$inside != 2} {
        char::fail "$kit_spice holds no whole subcircuit $kit"
    }
    set body [join $body \n]
    file mkdir $folder
    set path [file join $folder ${kit}_spice.spice]
    set handle [open $path w]
    puts $handle "* $kit of $kit_spice, renamed ${kit}_spice by char/compare.tcl"
    puts $handle $body
    close $handle
    return $path
}

proc compare::deck_header {title corner includes} {
    set corner_info [char::corner_info $corner]
    set lines [list "* $title" "* written by char/compare.tcl" \
        ".lib \"$corners::models\" [dict get $corner_info process]"]
    foreach path $includes {
        lappend lines ".include \"$path\""
    }
    lappend lines ".temp [dict get $corner_info temp]" ".option gmin=$char::gmin" \
        ".param vdd=[dict get $corner_info vdd]" "Vpwr vpwr 0 {vdd}"
    return $lines
}

# Fanout-of-four chains of some arcs of one side: the source drives a
# copy of the cell, whose output carries the measured stage and three
# copies, and the measured stage drives four copies. Where the operating
# point leaves a chain off its logic levels (the kit's cells at
# ss_n40C_0v50 do not converge at gmin = 1e-21 S), the transient starts
# from zero instead, and the edges wait one more window while the chain
# settles.
proc compare::chain_deck {cell side corner arcs} {
    variable fanout
    variable band
    lassign [side_netlist $cell $side] path subcircuit
    set netlist [char::read_netlist $path $subcircuit]
    set ports [dict get $netlist ports]
    set info [char::cell_info $cell]
    set corner_info [char::corner_info $corner]
    set vdd [dict get $corner_info vdd]
    set slew [lindex [dict get $corner_info slews] 2]
    lassign [timing $cell $netlist $corner $arcs] length window step
    set half [expr {$vdd / 2.0}]

    set lines [deck_header "$cell $side at $corner, fanout-of-four chains" $corner [list $path]]
    lappend lines ".option method=gear"
    lappend lines ".param start=[format %.6g $length] second=[format %.6g [expr {$length + $window}]] slew=[format %.6g [expr {$slew * 1e-9}]]"
    lappend lines ".param [char::edge_parameters $corner rise $slew]"
    lappend lines ".param [char::edge_parameters $corner fall $slew]"
    set rise [char::edge_terms $corner rise start slew]
    set fall [char::edge_terms $corner fall second slew]
    lappend lines "Vsource source 0 pwl(0 0 [join $rise] [join $fall])"
    set index 0
    foreach arc $arcs {
        lassign $arc pin output sense state
        set chain c$index
        lappend lines "Vdut$index ${chain}_dut 0 {vdd}"
        lappend lines [stage X${chain}_driver $subcircuit $ports $info $pin source $output ${chain}_n1 $state vpwr]
        lappend lines [stage X${chain}_dut $subcircuit $ports $info $pin ${chain}_n1 $output ${chain}_n2 $state ${chain}_dut]
        for {set copy 1} {$copy < $fanout} {incr copy} {
            lappend lines [stage X${chain}_side$copy $subcircuit $ports $info $pin ${chain}_n1 "" "" $state vpwr]
        }
        for {set copy 0} {$copy < $fanout} {incr copy} {
            lappend lines [stage X${chain}_load$copy $subcircuit $ports $info $pin ${chain}_n2 "" "" $state vpwr]
        }
        incr index
    }

    lappend lines ".control" "op" "let settled = 1"
    set index 0
    foreach arc $arcs {
        lassign [chain_levels [lindex $arc 2] 0] n1 n2
        foreach node [list c${index}_n1 c${index}_n2] level [list $n1 $n2] {
            lappend lines "if abs(v($node) - [expr {$level * $vdd}]) > [expr {$band * $vdd}]" \
                "let settled = 0" "end"
        }
        incr index
    }
    set step [format %.4g [expr {($length + 2 * $window) / 2000}]]
    foreach {branch wait} [list settle $window run 0] {
        set start [expr {$length + $wait}]
        set second [expr {$start + $window}]
        set stop [expr {$second + $window}]
        if {$branch eq "settle"} {
            lappend lines "if settled = 0" \
                "alterparam start=[format %.6g $start]" \
                "alterparam second=[format %.6g $second]" "reset"
        } else {
            lappend lines "else"
        }
        lappend lines "tran $step [format %.6g $stop] 0 $step[expr {$wait > 0 ? " uic" : ""}]"
        set index 0
        foreach arc $arcs {
            lassign $arc pin output sense state
            foreach number {1 2} from [list $start $second] to [list $second $stop] level {1 0} {
                lassign [chain_levels $sense $level] n1 n2
                set td [format %.6g $from]
                set end [format %.6g [expr {$to * (1 - 1e-6)}]]
                set in_edge [expr {$n1 ? "rise" : "fall"}]
                set out_edge [expr {$n2 ? "rise" : "fall"}]
                lappend lines "meas tran d${number}_$index trig v(c${index}_n1) val=$half td=$td $in_edge=1 targ v(c${index}_n2) val=$half td=$td $out_edge=1"
                lappend lines "meas tran q${number}_$index integ i(vdut$index) from=$td to=$end"
                lappend lines "echo \"delay $index.$number \$&d${number}_$index\""
                lappend lines "echo \"charge $index.$number \$&q${number}_$index\""
            }
            incr index
        }
        lappend lines "echo \"settle 0 [expr {$wait > 0 ? 1 : 0}]\""
    }
    lappend lines "end" ".endc" ".end"
    return [dict create deck [join $lines \n]\n window $window]
}

# Every input vector of every cell of one side, each cell on its own
# supply, at both gmin values, with the outputs' levels at the first. Each
# operating point moves the inputs of one cell and reads that cell.
proc compare::leakage_deck {cells side corner out} {
    set vdd [dict get [char::corner_info $corner] vdd]
    set includes {}
    set instances {}
    foreach cell $cells {
        set info [char::cell_info $cell]
        if {$side eq "kit_spice"} {
            set path [kit_spice_copy $cell [file join $out $corner $cell]]
            set subcircuit [kit_cell $cell]_spice
        } else {
            lassign [side_netlist $cell $side] path subcircuit
        }
        set netlist [char::read_netlist $path $subcircuit]
        lappend includes $path
        set map [dict create VPWR ${cell}_supply VPB ${cell}_supply VGND 0 VNB 0]
        foreach pin [dict get $info inputs] {
            dict set map $pin ${cell}_$pin
            lappend instances "V${cell}_$pin ${cell}_$pin 0 0"
        }
        foreach port [dict keys [dict get $info outputs]] {
            dict set map $port ${cell}_out_$port
        }
        lappend instances "V${cell}_supply ${cell}_supply 0 {vdd}" \
            "X$cell [join [nodes [dict get $netlist ports] $map $subcircuit]] $subcircuit"
    }
    set lines [deck_header "$side leakage at $corner" $corner $includes]
    lappend lines {*}$instances

    # Transients stall at this tolerance, so only operating points take it
    lappend lines ".option abstol=$char::abstol" ".control"
    foreach {label value} [list gmin $char::gmin gmin_low $char::gmin_low] {
        lappend lines "option gmin=$value"
        foreach cell $cells {
            set info [char::cell_info $cell]
            set index 0
            foreach state [char::vectors [dict get $info inputs]] {
                dict for {pin level} $state {
                    lappend lines "alter V${cell}_$pin dc=[expr {$level ? $vdd : 0}]"
                }
                lappend lines "op"
                lappend lines "echo \"leakage $cell.$label.$index \$&i(v${cell}_supply)\""
                if {$label eq "gmin"} {
                    foreach port [dict keys [dict get $info outputs]] {
                        lappend lines "let level = v(${cell}_out_$port)" \
                            "echo \"output $cell.$index.$port \$&level\""
                    }
                }
                incr index
            }
            foreach pin [dict get $info inputs] {
                lappend lines "alter V${cell}_$pin dc=0"
            }
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# ------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------

# Lines "WORD KEY VALUE" of a log. A key may have no value where its
# measure failed, and the failed measures are returned by name.
proc compare::log_lines {log} {
    if {![file readable $log]} {
        char::fail "no ngspice log $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    set values [dict create]
    set failed {}
    set unconverged {}
    set stepping 0
    foreach line [split $text \n] {
        if {[regexp {stepping failed|^Error: Transient op failed|^Error: The operating point could not be simulated} $line]} {
            set stepping 1
            continue
        }
        if {[regexp {^\s*meas\s+tran\s+(\S+)\s.*failed!} $line -> name]
                || [regexp {^Error: measure\s+(\S+)\s} $line -> name]} {
            if {$name ni $failed} {
                lappend failed $name
            }
            continue
        }
        if {[regexp {^Error: &\S+: no such variable} $line]} {
            continue
        }
        if {[regexp {^Error|rror:} $line]} {
            char::fail "$log: ngspice reported: [string trim $line]"
        }
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ni {delay charge leakage output settle}} {
            continue
        }
        if {[llength $words] > 3 || [llength $words] < 2} {
            char::fail "$log: cannot read '$line'"
        }
        lassign $words word key value
        if {[dict exists $values $word $key]} {
            char::fail "$log: $word $key appears twice"
        }

        # Every homotopy of the operating point before this reading failed,
        # so its value means nothing
        if {$word eq "leakage" && $stepping} {
            lappend unconverged $key
            set value 0
        }
        if {$word eq "leakage"} {
            set stepping 0
        }
        if {$value ne "" && ![char::is_number $value]} {
            char::fail "$log: '$line' holds '$value', which is not a number"
        }
        dict set values $word $key $value
    }
    return [list $values $failed $unconverged]
}

# Leakage of one cell of a side's deck in every vector, as {state watts
# status}, the outputs' levels as a dict INDEX PORT -> volts, and the
# reasons of refused states. A state is unresolved below the supply
# reading's resolution and unconverged where its operating point failed.
# Above the resolution it is refused where the two gmin values disagree
# or the supply takes current in, which the kit's cells at ss_n40C_0v50
# show where they converge to a wrong point.
proc compare::leakage_figures {cell side corner parsed log} {
    lassign $parsed values failed unconverged
    set info [char::cell_info $cell]
    set vdd [dict get [char::corner_info $corner] vdd]
    set leakage {}
    set levels [dict create]
    set refusals {}
    set index 0
    foreach state [char::vectors [dict get $info inputs]] {
        foreach label {gmin gmin_low} {
            set key $cell.$label.$index
            if {![dict exists $values leakage $key] || [dict get $values leakage $key] eq ""} {
                char::fail "$log: no leakage $key (the run stopped)"
            }
        }
        set amps [expr {-[dict get $values leakage $cell.gmin.$index]}]
        set amps_low [expr {-[dict get $values leakage $cell.gmin_low.$index]}]
        set what "$cell $side at $corner in state [char::when $state]"
        if {"$cell.gmin.$index" in $unconverged || "$cell.gmin_low.$index" in $unconverged} {
            set status unconverged
            set amps 0.0
        } elseif {$amps <= -$char::resolved} {
            set status refused
            lappend refusals [format "%s: the supply delivers %.4g A" $what $amps]
        } elseif {$amps < $char::resolved} {
            set status unresolved
        } elseif {[catch {char::leakage_move $what $amps $amps_low} message]} {
            set status refused
            lappend refusals $message
        } else {
            set status resolved
        }
        lappend leakage [list $state [expr {$amps * $vdd}] $status]
        foreach port [dict keys [dict get $info outputs]] {
            set key $cell.$index.$port
            if {![dict exists $values output $key] || [dict get $values output $key] eq ""} {
                char::fail "$log: no output $key (the run stopped)"
            }
            dict set levels $index $port [dict get $values output $key]
        }
        incr index
    }
    return [list $leakage $levels $refusals]
}

# Index of a state among the cell's vectors
proc compare::vector_index {cell state} {
    set index 0
    foreach input [dict get [char::cell_info $cell] inputs] {
        if {![dict exists $state $input]} {
            char::fail "$cell: state {$state} gives no $input"
        }
        set index [expr {2 * $index + [dict get $state $input]}]
    }
    return $index
}

# Delays and charges of one chain deck: for each arc and edge, {pin
# output sense edge delay charge final-state}. A delay that did not
# trigger is not_switching only where the cell's DC point in its final
# input state, as the driver or as the measured stage, misses the band;
# otherwise the window was short and the run fails.
proc compare::chain_figures {cell side corner parsed arcs window levels} {
    variable band
    lassign $parsed values failed unconverged
    set vdd [dict get [char::corner_info $corner] vdd]
    set what "$cell $side at $corner"
    if {![dict exists $values settle 0]} {
        char::fail "$what: the chain's run stopped before its transient"
    }
    set result {}
    set index 0
    foreach arc $arcs {
        lassign $arc pin output sense state
        foreach number {1 2} level {1 0} {
            set key $index.$number
            foreach word {delay charge} {
                if {![dict exists $values $word $key]} {
                    char::fail "$what: no $word $key (the run stopped)"
                }
            }
            lassign [chain_levels $sense $level] n1 n2
            set edge [expr {$n2 ? "rise" : "fall"}]
            set delay [dict get $values delay $key]
            if {$delay eq ""} {
                if {"d${number}_$index" ni $failed} {
                    char::fail "$what: delay $key has no value and no failed measure"
                }
                set driver [dict get $levels [vector_index $cell [dict replace $state $pin $level]] $output]
                set stage [dict get $levels [vector_index $cell [dict replace $state $pin $n1]] $output]
                if {abs($driver - $n1 * $vdd) <= $band * $vdd && abs($stage - $n2 * $vdd) <= $band * $vdd} {
                    char::fail [format "%s: %s to %s %s %s: a measure did not trigger, while the DC points of the final states reach %.4g V and %.4g V, so the window of %.4g s is too short" \
                        $what $pin $output $sense $edge $driver $stage $window]
                }
                set delay not_switching
            } else {
                set delay [expr {$delay * 1e9}]
            }
            set charge [dict get $values charge $key]
            if {$charge eq ""} {
                char::fail "$what: charge $key did not integrate"
            }
            lappend result [list $pin $output $sense $edge $delay $charge [dict replace $state $pin $n1]]
        }
        incr index
    }
    return $result
}

# Energy per transition of one arc, in fJ: the charge from the measured
# stage's supply times VDD, less its leakage in the final state over the
# window, averaged over both edges. A final state whose leakage was
# refused or did not converge leaves the energy unresolved.
proc compare::energy {cell corner entries window leakage} {
    set vdd [dict get [char::corner_info $corner] vdd]
    set energy {}
    foreach entry $entries {
        lassign $entry pin output sense edge delay charge final
        lassign [lindex $leakage [vector_index $cell $final]] state watts status
        if {$status ni {resolved unresolved}} {
            return [list $pin $output $sense unresolved]
        }
        lappend energy [expr {(-$vdd * $charge - $watts * $window) * 1e15}]
    }
    return [list $pin $output $sense [mean $energy]]
}

# Mean and greatest delay, mean energy, and the least, mean and greatest
# leakage of one side, in ns, fJ and pW. The kit's SPICE netlist gives
# leakage only.
proc compare::summary {cell side delays energies leakage} {
    set result [dict create]
    if {$side ne "kit_spice"} {
        set values [lmap entry $delays {lindex $entry 4}]
        if {"not_switching" in $values} {
            dict set result delay_mean not_switching
            dict set result delay_greatest not_switching
        } else {
            set pairs [lmap entry $delays {list [lrange $entry 0 3] [lindex $entry 4]}]
            dict set result delay_mean [mean $values]
            dict set result delay_greatest [lindex [extremes "$cell $side delay" $pairs] 1 1]
        }
        set values [lmap entry $energies {lindex $entry 3}]
        dict set result energy_mean [expr {"unresolved" in $values ? "unresolved" : [mean $values]}]
    }
    if {[lsearch -not -exact -index 2 $leakage resolved] >= 0} {
        foreach name {leakage_least leakage_mean leakage_greatest} {
            dict set result $name unresolved
        }
        return $result
    }
    set pairs [lmap entry $leakage {list [char::when [lindex $entry 0]] [expr {[lindex $entry 1] * 1e12}]}]
    lassign [extremes "$cell $side leakage" $pairs] least greatest
    dict set result leakage_least [lindex $least 1]
    dict set result leakage_mean [mean [lmap pair $pairs {lindex $pair 1}]]
    dict set result leakage_greatest [lindex $greatest 1]
    return $result
}

proc compare::number {value} {
    if {$value in {not_switching unresolved}} {
        return $value
    }
    return [format %.6g $value]
}

# ------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------

proc compare::chain_done {corner cell side index arcs window folder} {
    variable chains
    dict set chains $corner $cell $side $index \
        [list [log_lines [file join $folder ngspice.log]] $arcs $window]
}

proc compare::leakage_done {corner side cells folder} {
    variable leakages
    set log [file join $folder ngspice.log]
    set parsed [log_lines $log]
    foreach cell $cells {
        dict set leakages $corner $side $cell [list $parsed $log]
    }
}

# Jobs of one corner, each {cost folder deck script}: a leakage deck for
# each side, and a deck for each chain of the library cell and of the
# extracted kit cell. A chain costs about its cell's device count. A job
# that cannot be written fails its cell, or the corner for a leakage deck.
proc compare::plan {out corner cells} {
    variable sides
    set jobs {}
    # The extracted kit cells do not all converge at ss_n40C_0v50, and a
    # failed operating point can leave the next ones on NaN, so each has a
    # deck of its own
    foreach side $sides {
        if {$side eq "kit"} {
            set groups [lmap cell $cells {list [file join $out $corner $cell kit_leakage] [list $cell]}]
        } else {
            set groups [list [list [file join $out $corner leakage_$side] $cells]]
        }
        foreach group $groups {
            lassign $group folder some
            if {[catch {
                lappend jobs [list 0 $folder [leakage_deck $some $side $corner $out] \
                    [list compare::leakage_done $corner $side $some]]
            } message options]} {
                dict lappend ::failures [file dirname $folder] [char::reason $message $options]
            }
        }
    }
    foreach cell $cells {
        set unit [file join $out $corner $cell]
        if {[catch {
            set index 0
            foreach arc [arcs $cell] {
                foreach side {own kit} {
                    lassign [side_netlist $cell $side] path subcircuit
                    set cost [llength [dict get [char::read_netlist $path $subcircuit] devices]]
                    set built [chain_deck $cell $side $corner [list $arc]]
                    lappend jobs [list $cost [file join $unit ${side}_chain$index] [dict get $built deck] \
                        [list compare::chain_done $corner $cell $side $index [list $arc] [dict get $built window]]]
                }
                incr index
            }
        } message options]} {
            dict lappend ::failures $unit [char::reason $message $options]
        }
    }
    return $jobs
}

# Figure lines of one cell at one corner, and its report line
proc compare::cell_lines {corner cell} {
    variable chains
    variable leakages
    variable sides
    set lines {}
    set summaries [dict create]
    set settled {}
    set refused {}
    foreach side $sides {
        lassign [dict get $leakages $corner $side $cell] parsed log
        lassign [leakage_figures $cell $side $corner $parsed $log] leakage levels refusals
        foreach refusal $refusals {
            lappend refused "$refusal, refused"
        }
        set delays {}
        set energies {}
        if {$side ne "kit_spice"} {
            set groups [dict get $chains $corner $cell $side]
            foreach index [lsort -integer [dict keys $groups]] {
                lassign [dict get $groups $index] parsed arcs window
                set entries [chain_figures $cell $side $corner $parsed $arcs $window $levels]
                if {[dict get [lindex $parsed 0] settle 0]} {
                    lappend settled "$side [lindex $arcs 0 0] to [lindex $arcs 0 1]"
                }
                foreach entry $entries {
                    lappend delays [lrange $entry 0 4]
                }
                lappend energies [energy $cell $corner $entries $window $leakage]
            }
        }
        foreach entry $delays {
            lappend lines [list delay $corner $cell $side {*}[lrange $entry 0 3] [number [lindex $entry 4]]]
        }
        foreach entry $energies {
            lappend lines [list energy $corner $cell $side {*}[lrange $entry 0 2] [number [lindex $entry 3]]]
        }
        foreach entry $leakage {
            lassign $entry state watts status
            lappend lines [list leakage $corner $cell $side [char::when $state] \
                [number [expr {$watts * 1e12}]] $status]
        }
        set summary [summary $cell $side $delays $energies $leakage]
        dict set summaries $side $summary
        set line [list summary $corner $cell $side]
        dict for {name value} $summary {
            lappend line $name [number $value]
        }
        lappend lines $line
    }
    set line [list ratio $corner $cell]
    set text {}
    dict for {name value} [dict get $summaries own] {
        set value [ratio $value [dict get $summaries kit $name]]
        lappend line $name [number $value]
        lappend text "$name [ratio_text $value]"
    }
    lappend lines $line
    set report "compare: $cell at $corner, own / kit: [join $text {, }]"
    if {$settled ne ""} {
        append report "\ncompare: $cell at $corner, chains that settled a window first: [join $settled {, }]"
    }
    foreach refusal $refused {
        append report "\ncompare: $refusal"
    }
    return [list $lines $report]
}

# ------------------------------------------------------------------------
# Tables for doc/kit_comparison.rst
# ------------------------------------------------------------------------

# A time in ns in the unit that suits it
proc compare::time_text {ns} {
    if {$ns eq "not_switching"} {
        return "not switching"
    }
    foreach {scale unit} {1e6 ms 1e3 us 1 ns} {
        if {$ns >= $scale} {
            return "[format %.3g [expr {$ns / $scale}]] $unit"
        }
    }
    return "[format %.3g $ns] ns"
}

# Leakage power in pW as supply current in fA, marked below the supply
# reading's resolution
proc compare::current_text {pw vdd} {
    if {$pw eq "unresolved"} {
        return "unresolved"
    }
    set fa [expr {$pw / $vdd * 1e3}]
    set text [format %.3g $fa]
    if {$fa < $char::resolved * 1e15} {
        append text " (u)"
    }
    return $text
}

proc compare::energy_text {value} {
    if {$value eq "unresolved"} {
        return $value
    }
    return [format %.3g $value]
}

proc compare::ratio_text {value} {
    switch -- $value {
        not_switching { return "not switching" }
        unresolved    { return "unresolved" }
    }
    return [format %.3g $value]
}

proc compare::rst_table {header rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach cell $row {
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    lappend lines ""
    return $lines
}

# Tables of every cell at every corner from the figure lines
proc compare::tables {lines corners cells} {
    set figures [dict create]
    foreach line $lines {
        switch -- [lindex $line 0] {
            pair    { dict set figures pair [lindex $line 1] [lindex $line 2] }
            area    { dict set figures area [lindex $line 1] [lindex $line 2] [lrange $line 3 4] }
            summary { dict set figures summary {*}[lrange $line 1 3] [lrange $line 4 end] }
            ratio   { dict set figures ratio {*}[lrange $line 1 2] [lrange $line 3 end] }
        }
    }
    set text [list ".. kit_comparison_tables.rst, written by tclsh char/compare.tcl through make compare;" \
        "   do not edit" ""]
    lappend text "Area of each cell and of its nearest kit cell, from the LEF files:" ""
    set rows {}
    foreach cell $cells {
        lassign [dict get $figures area $cell own] own own_sites
        lassign [dict get $figures area $cell kit] kit kit_sites
        lappend rows [list $cell [dict get $figures pair $cell] "$own ($own_sites)" "$kit ($kit_sites)" \
            [format %.3g [expr {$own / $kit}]]]
    }
    lappend text {*}[rst_table {Cell "Kit cell" "Area, um2 (sites)" "Kit area, um2 (sites)" Ratio} $rows]
    foreach corner $corners {
        set vdd [dict get [char::corner_info $corner] vdd]
        lappend text "Delay at a fanout of four and energy per transition at $corner, over both edges of the arc from the last input to the first output:" ""
        set rows {}
        foreach cell $cells {
            set own [dict get $figures summary $corner $cell own]
            set kit [dict get $figures summary $corner $cell kit]
            set ratio [dict get $figures ratio $corner $cell]
            lappend rows [list $cell \
                [time_text [dict get $own delay_mean]] [time_text [dict get $kit delay_mean]] \
                [ratio_text [dict get $ratio delay_mean]] \
                [time_text [dict get $own delay_greatest]] [time_text [dict get $kit delay_greatest]] \
                [ratio_text [dict get $ratio delay_greatest]] \
                [energy_text [dict get $own energy_mean]] [energy_text [dict get $kit energy_mean]] \
                [ratio_text [dict get $ratio energy_mean]]]
        }
        lappend text {*}[rst_table {Cell "Mean delay" "Kit" Ratio "Greatest delay" "Kit" Ratio \
            "Energy (fJ)" "Kit" Ratio} $rows]
        lappend text "Leakage current over the input vectors at $corner in fA, (u) below the 0.5 fA that the supply reading resolves:" ""
        set rows {}
        foreach cell $cells {
            set own [dict get $figures summary $corner $cell own]
            set kit [dict get $figures summary $corner $cell kit]
            set spice [dict get $figures summary $corner $cell kit_spice]
            set ratio [dict get $figures ratio $corner $cell]
            set row [list $cell]
            foreach name {leakage_least leakage_mean leakage_greatest} {
                lappend row [current_text [dict get $own $name] $vdd] \
                    [current_text [dict get $kit $name] $vdd] [ratio_text [dict get $ratio $name]]
            }
            lappend row [current_text [dict get $spice leakage_mean] $vdd]
            lappend rows $row
        }
        lappend text {*}[rst_table {Cell Least Kit Ratio Mean Kit Ratio Greatest Kit Ratio \
            "Kit SPICE, mean"} $rows]
    }
    return [join $text \n]
}

proc compare::main {argv} {
    variable settle
    variable chains
    variable leakages
    set out [file join $char::root build compare]
    set words {}
    for {set k 0} {$k < [llength $argv]} {incr k} {
        set word [lindex $argv $k]
        if {$word in {--out --settle}} {
            incr k
            if {$k >= [llength $argv]} {
                usage
            }
            set [string range $word 2 end] [lindex $argv $k]
        } else {
            lappend words $word
        }
    }
    if {![char::is_number $settle] || $settle <= 0} {
        puts stderr "compare: --settle must be a positive number, not '$settle'"
        exit 2
    }
    set out [file normalize $out]
    set arguments [char::corner_arguments $words]
    if {$arguments eq ""} {
        usage
    }
    lassign $arguments corners cells
    if {$corners eq "" || $cells eq ""} {
        usage
    }
    pool::workers_from_env
    set chains [dict create]
    set leakages [dict create]
    set start [clock milliseconds]

    # The costliest chains go first, so that no worker idles at the end
    set jobs {}
    foreach corner $corners {
        if {[catch {char::corner_info $corner} message options]} {
            dict lappend ::failures [file join $out $corner] [char::reason $message $options]
        } else {
            lappend jobs {*}[plan $out $corner $cells]
        }
    }
    foreach job [lsort -integer -decreasing -index 0 $jobs] {
        pool::add {*}[lrange $job 1 3]
    }
    pool::wait

    # A failed leakage deck fails every cell of its corner
    foreach corner $corners {
        set key [file join $out $corner]
        if {[dict exists $::failures $key]} {
            foreach cell $cells {
                foreach message [dict get $::failures $key] {
                    dict lappend ::failures [file join $key $cell] $message
                }
            }
        }
    }

    set status 0
    set report {}
    set lines [list "# kit_comparison.txt, written by char/compare.tcl through make compare" \
        "# own: the library cell, kit: the nearest kit cell, both as signoff extract writes them;" \
        "# kit_spice: the kit cell from the kit's SPICE netlist, for leakage only. Delays in ns" \
        "# at a fanout of four of the same cell, energy per transition in fJ, leakage in pW;" \
        "# ratio is own / kit."]
    foreach cell $cells {
        if {[catch {
            lappend lines [list pair $cell [kit_cell $cell]]
            foreach side {own kit} {
                lappend lines [list area $cell $side {*}[area $cell $side]]
            }
        } message options]} {
            foreach corner $corners {
                dict lappend ::failures [file join $out $corner $cell] [char::reason $message $options]
            }
        }
    }
    foreach corner $corners {
        foreach cell $cells {
            set unit [file join $out $corner $cell]
            if {![dict exists $::failures $unit]} {
                if {[catch {cell_lines $corner $cell} result options]} {
                    dict lappend ::failures $unit [char::reason $result $options]
                } else {
                    lappend lines {*}[lindex $result 0]
                    lappend report [lindex $result 1]
                }
            }
            if {[dict exists $::failures $unit]} {
                foreach message [dict get $::failures $unit] {
                    lappend report "compare: $cell at $corner FAILED: $message"
                }
                set status 1
            }
        }
    }
    lappend report [format "compare: %d cells at %d corners on %d workers in %.1f s" \
        [llength $cells] [llength $corners] $pool::workers \
        [expr {([clock milliseconds] - $start) / 1000.0}]]
    file mkdir $out
    set path [file join $out kit_comparison.txt]
    file delete $path
    set tables [file join $out kit_comparison_tables.rst]
    file delete $tables
    if {$status == 0} {
        set handle [open $path w]
        puts $handle [join $lines \n]
        close $handle
        set handle [open $tables w]
        puts -nonewline $handle [tables $lines $corners $cells]
        close $handle
        lappend report "compare: wrote $path and $tables"
    }
    puts [join $report \n]
    exit $status
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    compare::main $argv
}
