#!/usr/bin/env bash
# ------------------------------------------------------------------------
# test_hand_inv.sh   cases of the eg_inv_1 hand calculations
# ------------------------------------------------------------------------

set -u
cd "$(dirname "$0")/.."
source tests/expect.sh
liberty=build/lib/eg_nearvt_carrycells__tt_025C_0v50.lib
netlist=build/extracted/eg_inv_1.spice
edit=(tclsh tests/cases/hand_inv/edit_liberty.tcl)
check=(tclsh tests/hand_inv.tcl)
scratch=build/tests/hand_inv_cases

# Fresh operating points, so the first case runs ngspice
rm -rf build/tests/hand_inv "$scratch"
mkdir -p "$scratch"

# Built views
expect 0 "hand_inv: 0 problems"      "${check[@]}" $liberty $netlist
expect 0 "result down_off"           cat build/tests/hand_inv/ngspice.log
expect 0 "reused from"               "${check[@]}" $liberty $netlist

# Faulty copies
expect 0 "5 lines changed"           "${edit[@]}" $liberty $scratch/fall_doubled.lib eg_inv_1 scale cell_fall 2
expect 0 "5 lines changed"           "${edit[@]}" $liberty $scratch/fall_halved.lib eg_inv_1 scale cell_fall 0.5
expect 0 "2 lines changed"           "${edit[@]}" $liberty $scratch/edges.lib eg_inv_1 exchange "cell_rise (" "cell_fall ("
expect 0 "2 lines changed"           "${edit[@]}" $liberty $scratch/states.lib eg_inv_1 exchange 'when : "!A"' 'when : "A"'
expect 0 "1 lines changed"           "${edit[@]}" $liberty $scratch/leakage_doubled.lib eg_inv_1 scale_leakage A 2

expect 1 "FAIL cell_fall"            "${check[@]}" $scratch/fall_doubled.lib $netlist
expect 1 "FAIL cell_fall"            "${check[@]}" $scratch/fall_halved.lib $netlist
expect 1 "FAIL cell_fall"            "${check[@]}" $scratch/edges.lib $netlist
expect 1 "FAIL cell_rise"            "${check[@]}" $scratch/edges.lib $netlist
expect 1 "FAIL leakage !A"           "${check[@]}" $scratch/states.lib $netlist
expect 1 "FAIL leakage A "           "${check[@]}" $scratch/states.lib $netlist
expect 1 "FAIL leakage A "           "${check[@]}" $scratch/leakage_doubled.lib $netlist

# Checks that cannot run
sed '/cell ("eg_inv_1")/a\        %% garbled %%' $liberty >$scratch/garbled.lib
head -n 100 $liberty >$scratch/truncated.lib
sed '0,/index_1 ("15, 30,/s//index_1 ("15, 3O,/' $liberty >$scratch/letter.lib
expect 1 "eg_inv_1 cell_rise index_1: '3O' is not a number" "${check[@]}" $scratch/letter.lib $netlist
expect 1 "cannot read Liberty file"  "${check[@]}" $scratch/missing.lib $netlist
expect 1 "has no extracted netlist"  "${check[@]}" $liberty $scratch/missing.spice
expect 1 "liberty: cannot read line" "${check[@]}" $scratch/garbled.lib $netlist
expect 1 "a group is not closed"     "${check[@]}" $scratch/truncated.lib $netlist
expect 1 "usage"                     "${check[@]}" $liberty

summary test_hand_inv
