#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# stack_nand3.tcl   figures of the nand3 stack bench
# ------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char lib.tcl]

namespace eval stack {
    variable states {a b c ab ac bc abc}
    variable groups {1off {a b c} 2off {ab ac bc} 3off {abc}}
    variable fields {vgnd vnb vpwr n1 n2 y}
}

# ------------------------------------------------------------------------
# Log
# ------------------------------------------------------------------------

# The supply and each state's readings at both gmin values, as {vdd V
# readings {LABEL {STATE {FIELD value}}}}
proc stack::read_log {path} {
    variable states
    variable fields
    set keys {}
    foreach label {gmin gmin_low} {
        foreach state $states {
            lappend keys $label.$state
        }
    }
    set found [char::results $path stack $keys [llength $fields]]
    set supply [char::results $path supply vdd 1]

    set result [dict create vdd [lindex [dict get $supply vdd] 0]]
    dict for {key values} $found {
        if {$key ni $keys} {
            char::fail "$path: unknown reading stack $key"
        }
        lassign [split $key .] label state
        foreach field $fields value $values {
            dict set result readings $label $state $field $value
        }
    }
    return $result
}

# ------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------

# The state of least or greatest value, from {state value ...}
proc stack::pick {which named} {
    set order [expr {$which eq "least" ? "-increasing" : "-decreasing"}]
    return [lindex [lsort -real $order -stride 2 -index 1 $named] 0]
}

# Pull-down leakage at VGND by state, in A, after the gmin repeat
proc stack::leakage {log} {
    variable states
    set vdd [dict get $log vdd]
    set result [dict create]
    foreach state $states {
        set reading [dict get $log readings gmin $state]
        set reading_low [dict get $log readings gmin_low $state]

        # Every vector here leaves the output high
        set output [dict get $reading y]
        if {abs($output - $vdd) > 0.1 * $vdd} {
            char::fail "state $state: Y is at [format %.4g $output] V, not high"
        }
        char::leakage_move "state $state" [dict get $reading vgnd] [dict get $reading_low vgnd]
        dict set result $state [dict get $reading vgnd]
    }
    return $result
}

# Least of the fewer-off group over greatest of the more-off group, or ""
# with the unresolved states that stop it
proc stack::ratio {leakage fewer more} {
    variable groups
    set unresolved {}
    foreach group [list $fewer $more] {
        set named [dict create]
        foreach state [dict get $groups $group] {
            set amps [dict get $leakage $state]
            if {[char::leakage_status $amps] eq "unresolved"} {
                lappend unresolved $state
            }
            dict set named $state $amps
        }
        set picked($group) $named
    }
    if {[llength $unresolved]} {
        return [list "" $unresolved]
    }
    set least [dict get $picked($fewer) [pick least $picked($fewer)]]
    set greatest [dict get $picked($more) [pick greatest $picked($more)]]
    return [list [expr {$least / $greatest}] {}]
}

proc stack::report {log} {
    variable states
    set leakage [leakage $log]
    set lines {}
    foreach state $states {
        set reading [dict get $log readings gmin $state]
        set amps [dict get $leakage $state]
        lappend lines [format "leakage_off_%s_fa = %.6g" $state [expr {$amps * 1e15}]]
        lappend lines [format "n1_off_%s_mv = %.6g" $state [expr {[dict get $reading n1] * 1e3}]]
        lappend lines [format "n2_off_%s_mv = %.6g" $state [expr {[dict get $reading n2] * 1e3}]]
        if {[char::leakage_status $amps] eq "unresolved"} {
            lappend lines [format "stack_nand3: state off_%s is unresolved, %.3g fA below %.2g fA" \
                $state [expr {$amps * 1e15}] [expr {$char::resolved * 1e15}]]
        }
    }
    foreach {fewer more} {1off 2off 2off 3off} {
        lassign [ratio $leakage $fewer $more] value unresolved
        if {$value eq ""} {
            lappend lines "stack_nand3: no leakage_ratio_${fewer}_$more, because these states are unresolved: [join $unresolved {, }]"
        } else {
            lappend lines [format "leakage_ratio_%s_%s = %.4f" $fewer $more $value]
        }
    }
    return [join $lines \n]
}

# ------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------

if {[info script] eq $::argv0} {
    if {[llength $argv] == 1} {
        set path [lindex $argv 0]
    } elseif {[llength $argv] == 0 && [info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) run.log]
    } else {
        puts stderr "usage: tclsh benches/stack_nand3.tcl \[LOG\], or with SIGNOFF_DIR set"
        exit 2
    }
    if {[catch {stack::report [stack::read_log $path]} result options]} {
        puts "stack_nand3: [char::reason $result $options]"
        exit 1
    }
    puts $result
}
