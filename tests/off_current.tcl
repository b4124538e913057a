#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# off_current.tcl   cell leakage against its off devices alone
# ------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
source [file join $root char lib.tcl]
source [file join $root char liberty_read.tcl]
source [file join $root tests lib.tcl]

# The table's leakage over the sum must lie within 1 / band to band. Only
# at a state where each leakage path of the cell crosses exactly one off
# device does the sum stand for the cell, so the state is chosen that way.
# Junction currents of the on devices are left out, which is under 1 % at
# tt_025C_0v50, and 1.1 fails a table off by a factor of 2 or the value
# of another state.
set band 1.1

proc usage {} {
    puts stderr "usage: tclsh tests/off_current.tcl LIBERTY NETLIST CELL STATE"
    puts stderr "       STATE is a when of the cell, such as \"A & !B & !CIN\""
    exit 2
}

proc stop {message} {
    puts "off_current: $message"
    puts "off_current: cannot run, so nothing was checked"
    exit 1
}

# ------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------

# Input levels of a when that names every input of the cell once
proc read_state {when inputs} {
    set state [dict create]
    foreach term [split $when &] {
        set term [string trim $term]
        if {![regexp {^(!?)([A-Za-z_][A-Za-z0-9_]*)$} $term -> bar pin]} {
            stop "state '$when': '$term' is not a pin or its negation"
        }
        if {$pin ni $inputs} {
            stop "state '$when': $pin is not an input of the cell"
        }
        if {[dict exists $state $pin]} {
            stop "state '$when' names $pin twice"
        }
        dict set state $pin [expr {$bar eq "" ? 1 : 0}]
    }
    foreach pin $inputs {
        if {![dict exists $state $pin]} {
            stop "state '$when' leaves input $pin out"
        }
    }
    return $state
}

# Corner of the library and the cell's leakage in that state, in pW
proc read_leakage {path cell when} {
    if {[catch {tests::read_liberty $path} library]} {
        stop $library
    }
    lassign $library name body
    if {[liberty::attribute $body leakage_power_unit] ne "1pW"} {
        stop "$path: leakage_power_unit is '[liberty::attribute $body leakage_power_unit]', not 1pW"
    }
    if {![regexp {__([A-Za-z0-9_]+)$} $name -> corner]
            || ![dict exists $corners::corners $corner]} {
        stop "$path: library $name names no corner of char/corners.tcl"
    }
    set bodies [lmap group [liberty::groups $body cell] {
        if {[lindex $group 0] ne $cell} continue
        lindex $group 1
    }]
    if {[llength $bodies] != 1} {
        stop "$path holds [llength $bodies] cells $cell, not one"
    }
    set found {}
    foreach group [liberty::groups [lindex $bodies 0] leakage_power] {
        set group_body [lindex $group 1]
        if {[liberty::attribute $group_body when] eq $when} {
            lappend found [liberty::attribute $group_body value]
        }
    }
    if {[llength $found] != 1} {
        stop "$path: $cell has [llength $found] leakage values of state '$when', not one"
    }
    set value [lindex $found 0]
    if {![char::is_number $value]} {
        stop "$path: leakage value '$value' of $cell state '$when' is not a number"
    }
    return [list $corner $value]
}

# ------------------------------------------------------------------------
# Cell operating point
# ------------------------------------------------------------------------

# Node of a net of the extracted netlist, as the cell deck names it
proc node_name {net info} {
    switch -- $net {
        VPWR - VPB { return vpwr }
        VGND - VNB { return 0 }
    }
    if {$net in [dict get $info inputs]} {
        return in_$net
    }
    if {[dict exists $info outputs $net]} {
        return out_$net
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $net]} {
        stop "net '$net' of the netlist cannot be named in an ngspice vector"
    }
    return xdut.$net
}

proc nets {netlist} {
    set result {}
    foreach device [dict get $netlist instances] {
        foreach net [lindex $device 1] {
            if {$net ni $result} {
                lappend result $net
            }
        }
    }
    return $result
}

proc cell_deck {cell corner netlist info state} {
    set vdd [dict get [char::corner_info $corner] vdd]
    set lines [char::header "$cell in state [char::when $state], for tests/off_current.tcl" \
        $cell $corner]
    lappend lines ".option abstol=$char::abstol"
    dict for {pin level} $state {
        lappend lines "V$pin in_$pin 0 [expr {$level ? $vdd : 0}]"
    }
    lappend lines [char::instance $netlist $cell $info] ".control" "op"
    foreach net [nets $netlist] {
        set node [node_name $net $info]
        if {$node ne "0"} {
            lappend lines "echo \"node $net \$&v($node)\""
        }
    }
    lappend lines "echo \"node supply \$&i(vpwr)\"" ".endc" ".end"
    return [join $lines \n]\n
}

# ------------------------------------------------------------------------
# Off devices alone
# ------------------------------------------------------------------------

# Devices whose gate holds them off: an nFET gate below half the supply,
# a pFET gate above it
proc off_devices {netlist levels vdd} {
    set result {}
    foreach device [dict get $netlist instances] {
        lassign $device name terminals model
        set gate [dict get $levels [lindex $terminals 1]]
        if {[string match *nfet* $model]} {
            set off [expr {$gate < $vdd / 2.0}]
        } elseif {[string match *pfet* $model]} {
            set off [expr {$gate > $vdd / 2.0}]
        } else {
            stop "device $name is a $model, neither an nFET nor a pFET"
        }
        if {$off} {
            lappend result $device
        }
    }
    return $result
}

# Each device at the four terminal voltages of the cell's operating
# point. The current is read where it enters the device, at the higher
# of drain and source.
proc device_deck {cell corner devices levels} {
    set info [char::corner_info $corner]
    set lines [list "* off devices of $cell alone, for tests/off_current.tcl" \
        ".lib \"$corners::models\" [dict get $info process]" \
        ".temp [dict get $info temp]" \
        ".option gmin=$char::gmin" \
        ".option abstol=$char::abstol"]
    set reads {}
    set index 0
    foreach device $devices {
        lassign $device name terminals model parameters
        set nodes {}
        foreach role {d g s b} net $terminals {
            set node ${role}_$index
            lappend lines "V$node $node 0 [format %.12g [dict get $levels $net]]"
            lappend nodes $node
        }
        set words [lmap {key value} $parameters {string cat $key = $value}]
        lappend lines "X$index [join $nodes] $model [join $words]"
        lassign $terminals drain gate source
        set entry [expr {[dict get $levels $drain] >= [dict get $levels $source] ? "d" : "s"}]
        lappend reads "echo \"device $index \$&i(V${entry}_$index)\""
        incr index
    }
    lappend lines ".control" "op" {*}$reads ".endc" ".end"
    return [join $lines \n]\n
}

# ------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------

if {$argc != 4} {
    usage
}
lassign $argv liberty_path netlist_path cell when

if {![dict exists $library::cells $cell]} {
    stop "$cell is not in the cell catalogue"
}
set info [char::cell_info $cell]
set state [read_state $when [dict get $info inputs]]
lassign [read_leakage $liberty_path $cell $when] corner table
if {[catch {char::read_netlist $netlist_path $cell} netlist]} {
    stop $netlist
}
set vdd [dict get [char::corner_info $corner] vdd]
set scratch [file join $root build tests off_current $cell $corner]

# Node voltages of the whole cell
set nets [nets $netlist]
set keys [concat [lsearch -all -inline -not -regexp $nets {^(VGND|VNB)$}] supply]
if {[catch {tests::simulate [file join $scratch cell] \
        [cell_deck $cell $corner $netlist $info $state] node $keys} found]} {
    stop $found
}
lassign $found levels origin
foreach net {VGND VNB} {
    dict set levels $net 0.0
}
puts "off_current: $cell at $corner in state $when, cell operating point $origin"

# Off devices at those voltages
set devices [off_devices $netlist $levels $vdd]
if {$devices eq ""} {
    stop "no device of $cell is off in state $when"
}
set keys {}
for {set k 0} {$k < [llength $devices]} {incr k} {
    lappend keys $k
}
if {[catch {tests::simulate [file join $scratch devices] \
        [device_deck $cell $corner $devices $levels] device $keys} found]} {
    stop $found
}
lassign $found currents origin
puts "off_current: [llength $devices] off devices, operating points $origin"

set sum 0.0
foreach device $devices key $keys {
    lassign $device name terminals model
    set current [expr {abs([dict get $currents $key])}]
    set sum [expr {$sum + $current}]
    lassign $terminals drain gate source
    puts [format "     %-8s %-22s %-5s %-5s %-5s %10.4g A" \
        $name $model $drain $gate $source $current]
}
set supply [expr {-[dict get $levels supply]}]
puts [format "off_current: supply reading %.6g A, sum of the off devices %.6g A" $supply $sum]

if {[tests::compare "leakage $when" [expr {$sum * $vdd * 1e12}] $table table pW $band]} {
    puts "off_current: 1 problem"
    exit 1
}
puts "off_current: 0 problems"
