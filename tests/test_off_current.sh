#!/usr/bin/env bash
# ------------------------------------------------------------------------
# test_off_current.sh   cases of the off-device leakage sum
# ------------------------------------------------------------------------

set -u
cd "$(dirname "$0")/.."
source tests/expect.sh
liberty=build/lib/eg_nearvt_carrycells__tt_025C_0v50.lib
netlist=build/extracted/eg_ha_1.spice
cell=eg_ha_1
state='A & !B'
other='!A & !B'
edit=(tclsh tests/cases/hand_inv/edit_liberty.tcl)
check=(tclsh tests/off_current.tcl)
scratch=build/tests/off_current_cases

rm -rf build/tests/off_current "$scratch"
mkdir -p "$scratch"

# Built views
expect 0 "off_current: 0 problems"   "${check[@]}" $liberty $netlist $cell "$state"
expect 0 "reused from"               "${check[@]}" $liberty $netlist $cell "$state"

# The full adder, where each path also crosses one off device
expect 0 "off_current: 0 problems"   "${check[@]}" $liberty build/extracted/eg_fa_1.spice eg_fa_1 "A & !B & !CIN"

# Just inside and just past the band of 1.1, from the ratio of the run
ratio=$("${check[@]}" $liberty $netlist $cell "$state" | sed -n 's/.* ratio \([0-9.]*\)$/\1/p')
for name_factor in inside_high:1.099 past_high:1.101 inside_low:0.9095 past_low:0.9085; do
    name=${name_factor%%:*}
    factor=$(awk -v f=${name_factor#*:} -v r="$ratio" 'BEGIN { printf "%.6f", f / r }')
    expect 0 "1 lines changed"       "${edit[@]}" $liberty $scratch/$name.lib $cell scale_leakage "$state" $factor
done
expect 0 "off_current: 0 problems"   "${check[@]}" $scratch/inside_high.lib $netlist $cell "$state"
expect 1 "FAIL leakage"              "${check[@]}" $scratch/past_high.lib $netlist $cell "$state"
expect 0 "off_current: 0 problems"   "${check[@]}" $scratch/inside_low.lib $netlist $cell "$state"
expect 1 "FAIL leakage"              "${check[@]}" $scratch/past_low.lib $netlist $cell "$state"

# A factor of 2 either way, and the value of another state
expect 0 "1 lines changed"           "${edit[@]}" $liberty $scratch/doubled.lib $cell scale_leakage "$state" 2
expect 0 "1 lines changed"           "${edit[@]}" $liberty $scratch/halved.lib $cell scale_leakage "$state" 0.5
expect 0 "2 lines changed"           "${edit[@]}" $liberty $scratch/exchanged.lib $cell exchange \
    "when : \"$state\"" "when : \"$other\""
expect 1 "FAIL leakage"              "${check[@]}" $scratch/doubled.lib $netlist $cell "$state"
expect 1 "FAIL leakage"              "${check[@]}" $scratch/halved.lib $netlist $cell "$state"
expect 1 "FAIL leakage"              "${check[@]}" $scratch/exchanged.lib $netlist $cell "$state"

# States that do not name the cell's inputs once
expect 1 "leaves input B out"        "${check[@]}" $liberty $netlist $cell "A"
expect 1 "names A twice"             "${check[@]}" $liberty $netlist $cell "A & !A & !B"
expect 1 "D is not an input"         "${check[@]}" $liberty $netlist $cell "A & !B & D"
expect 1 "is not a pin"              "${check[@]}" $liberty $netlist $cell "A | !B"
expect 1 "not in the cell catalogue" "${check[@]}" $liberty $netlist nokit_ha_1 "$state"

# Checks that cannot run
sed "/cell (\"$cell\")/a\        %% garbled %%" $liberty >$scratch/garbled.lib
sed "/when : \"$state\"/d" $liberty >$scratch/no_state.lib
expect 1 "cannot read Liberty file"  "${check[@]}" $scratch/missing.lib $netlist $cell "$state"
expect 1 "has no extracted netlist"  "${check[@]}" $liberty $scratch/missing.spice $cell "$state"
expect 1 "liberty: cannot read line" "${check[@]}" $scratch/garbled.lib $netlist $cell "$state"
expect 1 "0 leakage values of state" "${check[@]}" $scratch/no_state.lib $netlist $cell "$state"
expect 1 "usage"                     "${check[@]}" $liberty $netlist $cell

summary test_off_current
