#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# compare_units.tcl   procedure cases of the kit comparison bench
# ------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char compare.tcl]

set passed 0
set failed 0

proc check {name script expected} {
    if {[catch {uplevel #0 $script} result]} {
        set result "error: $result"
    }
    if {[string match $expected $result]} {
        incr ::passed
    } else {
        incr ::failed
        puts "FAIL $name: got '$result', wanted '$expected'"
    }
}

set cases [file join $root tests cases compare]

# ------------------------------------------------------------------------
# Least and greatest, in both orders
# ------------------------------------------------------------------------

check "least and greatest, rising order" {
    compare::extremes test {{first 1.5} {second 2.5}}
} {{first 1.5} {second 2.5}}
check "least and greatest, falling order" {
    compare::extremes test {{second 2.5} {first 1.5}}
} {{first 1.5} {second 2.5}}
check "a tie keeps the first" {
    compare::extremes test {{first 2} {second 2}}
} {{first 2} {first 2}}
check "nothing to pick" {
    compare::extremes test {}
} {error: test: no value to pick from}
check "a word that is no number" {
    compare::extremes test {{first 1} {second nan}}
} {error: test: 'nan' of second is not a number}

# Summary picks of one side, delays and leakage in both orders
set energies {{A Y negative_unate 1.0}}
foreach {order delays} {
    rising  {{A Y negative_unate rise 10.0} {A Y negative_unate fall 30.0}}
    falling {{A Y negative_unate fall 30.0} {A Y negative_unate rise 10.0}}
} {
    check "greatest delay, $order order" {
        dict get [compare::summary eg_inv_1 own $::delays $::energies {{{A 0} 2e-12 resolved} {{A 1} 6e-12 resolved}}] delay_greatest
    } 30.0
}
foreach {order leakage} {
    rising  {{{A 0} 2e-12 resolved} {{A 1} 6e-12 resolved}}
    falling {{{A 1} 6e-12 resolved} {{A 0} 2e-12 resolved}}
} {
    check "least leakage, $order order" {
        format %.6g [dict get [compare::summary eg_inv_1 own $::delays $::energies $::leakage] leakage_least]
    } 2
    check "greatest leakage, $order order" {
        format %.6g [dict get [compare::summary eg_inv_1 own $::delays $::energies $::leakage] leakage_greatest]
    } 6
}
check "one side that never switched" {
    dict get [compare::summary eg_inv_1 kit {{A Y negative_unate rise not_switching} {A Y negative_unate fall 5}} \
        $energies {{{A 0} 2e-12 resolved} {{A 1} 6e-12 resolved}}] delay_mean
} not_switching
check "the kit's SPICE netlist gives leakage only" {
    dict keys [compare::summary eg_inv_1 kit_spice {} {} {{{A 0} 2e-12 resolved} {{A 1} 6e-12 resolved}}]
} {leakage_least leakage_mean leakage_greatest}
check "a side with an unresolved state" {
    dict get [compare::summary eg_inv_1 kit $::delays $::energies {{{A 0} 2e-12 resolved} {{A 1} 6e-17 unresolved}}] leakage_mean
} unresolved
check "a ratio to an unresolved figure" {
    compare::ratio unresolved 2.0
} unresolved
check "an operating point that did not converge" {
    lindex [compare::leakage_figures eg_inv_1 kit ss_n40C_0v50 \
        [compare::log_lines [file join $::cases leakage.out]] leakage.out] 0
} {{{A 0} 0.0 unconverged} {{A 1} 1.05e-16 unresolved}}
check "a resolved state that moves with gmin" {
    lrange [compare::leakage_figures eg_inv_1 kit ss_n40C_0v50 \
        [compare::log_lines [file join $::cases leakage_moved.out]] leakage_moved.out] 2 2
} {{{eg_inv_1 kit at ss_n40C_0v50 in state A: leakage moved 4.76 % between gmin 1e-21 and 1e-24, more than 2 %}}}
check "a negative reading above the resolution" {
    lrange [compare::leakage_figures eg_inv_1 kit ss_n40C_0v50 \
        [compare::log_lines [file join $::cases leakage_negative.out]] leakage_negative.out] 0 0
} {{{{A 0} -1.05e-12 refused} {{A 1} 1.05e-12 refused}}}
check "just below and just above the resolution" {
    lmap entry [lindex [compare::leakage_figures eg_inv_1 kit ss_n40C_0v50 \
        [compare::log_lines [file join $::cases leakage_limits.out]] leakage_limits.out] 0] {lindex $entry 2}
} {unresolved resolved}
check "a negative reading just inside and just past the resolution" {
    lmap entry [lindex [compare::leakage_figures eg_inv_1 kit ss_n40C_0v50 \
        [compare::log_lines [file join $::cases leakage_negative_limits.out]] leakage_negative_limits.out] 0] {lindex $entry 2}
} {unresolved refused}
check "a ratio to a cell that never switched" {
    compare::ratio 5.0 not_switching
} not_switching
check "a ratio to zero" {
    compare::ratio 5.0 0
} {error: the kit figure is zero*}

# ------------------------------------------------------------------------
# Numbers of the kit's netlist
# ------------------------------------------------------------------------

check "a width in the kit's units"   { char::spice_number 650000u } 0.65
check "a width with an exponent"      { char::spice_number 1e+06u } 1.0
check "a plain width"                 { char::spice_number 0.42 } 0.42
check "a scale of meg"                { char::spice_number 2meg } 2000000.0
check "a width that is no number"     { char::spice_number 0.4.2u } {error: '0.4.2u' is not a SPICE number}
check "a suffix that is no scale"     { char::spice_number 42x } {error: '42x' is not a SPICE number}

# ------------------------------------------------------------------------
# Catalogue and files
# ------------------------------------------------------------------------

check "the nearest kit cell"          { compare::kit_cell eg_fa_1 } sky130_fd_sc_hd__fa_1
check "a cell that is not catalogued" { compare::kit_cell eg_nand2_1 } {error: eg_nand2_1 is not in cells/library.tcl}
check "a netlist of the kit's own widths" {
    lmap device [dict get [char::read_netlist [compare::kit_spice_copy eg_inv_1 \
        [file join $::root build tests compare_units]] sky130_fd_sc_hd__inv_1_spice] devices] {lindex $device 1}
} {0.65 1.0}
check "a pin's capacitance in the kit's own widths" {
    format %.4g [compare::pin_capacitance [char::read_netlist [compare::kit_spice_copy eg_inv_1 \
        [file join $::root build tests compare_units]] sky130_fd_sc_hd__inv_1_spice] A]
} 2.059e-15
check "a kit area" {
    compare::area eg_inv_1 kit
} {3.7536 3}
check "a LEF without the macro" {
    char::lef_size [file join $::root cells eg_inv_1 eg_inv_1.lef] eg_fa_1
} {error: * holds no SIZE of macro eg_fa_1}
check "a kit macro whose name begins another's" {
    lrange [char::lef_size $compare::kit_lef sky130_fd_sc_hd__inv_1] 0 1
} {1.380 2.720}

# ------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------

check "a failed measure leaves its key empty" {
    lassign [compare::log_lines [file join $::cases measure_failed.out]] log_values log_failed
    list [dict get $log_values delay 0.2] $log_failed
} {{} d2_0}
check "a measure that ngspice names in an error line" {
    lindex [compare::log_lines [file join $::cases out_of_interval.out]] 1
} d2_0
check "a garbled value" {
    compare::log_lines [file join $::cases garbled.out]
} {error: *: 'delay 0.1 1.2e-7x' holds '1.2e-7x', which is not a number}
check "a key twice" {
    compare::log_lines [file join $::cases twice.out]
} {error: *: delay 0.1 appears twice}
check "an ngspice error" {
    compare::log_lines [file join $::cases error.out]
} {error: *: ngspice reported: Error: *}
check "a missing log" {
    compare::log_lines [file join $::cases missing.out]
} {error: no ngspice log *}

# A measure that did not trigger, with the cell's DC points in and out of
# the band: vector 0 (A low) drives Y high, vector 1 drives it low
set arc {{A Y negative_unate {}}}
proc chain {log levels} {
    compare::chain_figures eg_inv_1 own tt_025C_0v50 \
        [compare::log_lines [file join $::cases $log]] $::arc 1e-6 $levels
}
check "short window" {
    chain measure_failed.out {0 {Y 0.4988} 1 {Y 0.0012}}
} {error: eg_inv_1 own at tt_025C_0v50: A to Y negative_unate fall: a measure did not trigger, while the DC points of the final states reach 0.4988 V and 0.0012 V, so the window of 1e-06 s is too short}
check "not switching" {
    lindex [chain stuck.out {0 {Y 0.4988} 1 {Y 0.31}}] 1 4
} not_switching
check "not switching, the driver stuck" {
    lindex [chain stuck_driver.out {0 {Y 0.05} 1 {Y 0.0012}}] 1 4
} not_switching
check "the stage's DC point just inside the band" {
    chain measure_failed.out {0 {Y 0.4988} 1 {Y 0.0499}}
} {error: *: a measure did not trigger, while the DC points of the final states reach 0.4988 V and 0.0499 V, *}
check "the stage's DC point just past the band" {
    lindex [chain measure_failed.out {0 {Y 0.4988} 1 {Y 0.0501}}] 1 4
} not_switching
check "the driver's DC point just inside the band" {
    chain measure_failed.out {0 {Y 0.4501} 1 {Y 0.0012}}
} {error: *: a measure did not trigger, *}
check "the driver's DC point just past the band" {
    lindex [chain measure_failed.out {0 {Y 0.4499} 1 {Y 0.0012}}] 1 4
} not_switching
check "a chain's operating point checked against its logic levels" {
    set deck [dict get [compare::chain_deck eg_inv_1 own tt_025C_0v50 [compare::arcs eg_inv_1]] deck]
    list [regexp {if abs\(v\(c0_n1\) - 0.5\) > 0.05} $deck] [regexp {if abs\(v\(c0_n2\) - 0\.0\) > 0.05} $deck] \
        [regexp {tran \S+ \S+ 0 \S+ uic} $deck]
} {1 1 1}
check "a delay with no failed measure" {
    chain unexplained.out {0 {Y 0.4988} 1 {Y 0.0012}}
} {error: *: delay 0.2 has no value and no failed measure}
check "a run that stopped before its transient" {
    compare::chain_figures eg_inv_1 own tt_025C_0v50 {{} {}} $::arc 1e-6 {}
} {error: *: the chain's run stopped before its transient}
check "the index of a state" {
    compare::vector_index eg_fa_1 {A 1 B 0 CIN 1}
} 5
check "a state without a pin" {
    compare::vector_index eg_fa_1 {A 1 B 0}
} {error: eg_fa_1: state {A 1 B 0} gives no CIN}

puts "compare_units: $passed passed, $failed failed"
exit [expr {$failed > 0}]
