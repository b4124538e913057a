#!/usr/bin/env bash
# ------------------------------------------------------------------------
# test_pin_escape.sh   cases of the pin escape check
# ------------------------------------------------------------------------

set -u
cd "$(dirname "$0")/.."
source tests/expect.sh
cases=tests/cases/pin_escape
scratch=build/tests/pin_escape
check=(${PYTHON_EXE:-python3} tests/pin_escape.py)

rm -rf "$scratch"
mkdir -p "$scratch"

# Built cells
expect 0 "pin_escape: 0 problems"     "${check[@]}" build/lef/eg_*.lef

# The layouts before the keep-out held a via1 pad
expect 1 "eg_ha_1/B: no via1 pad"     "${check[@]}" $cases/eg_ha_1_walled.lef
expect 1 "eg_maj3_1/A: no via1 pad"   "${check[@]}" $cases/eg_maj3_1_walled.lef
expect 1 "pin_escape: 2 problems"     "${check[@]}" build/lef/eg_inv_1.lef $cases/eg_ha_1_walled.lef \
                                                    $cases/eg_maj3_1_walled.lef

# The CN bar of eg_ha_1 at 1.450 leaves exactly a via1 pad and 0.14 um
# each side over B; at 1.445 it leaves 5 nm too little
sed 's/ 1\.460 / 1.450 /g' build/lef/eg_ha_1.lef >$scratch/bar_exact.lef
sed 's/ 1\.460 / 1.445 /g' build/lef/eg_ha_1.lef >$scratch/bar_short.lef
expect 0 "pin_escape: 0 problems"     "${check[@]}" $scratch/bar_exact.lef
expect 1 "eg_ha_1/B: no via1 pad"     "${check[@]}" $scratch/bar_short.lef

# Inputs that cannot be read
sed 's/RECT 0.215 1.000 0.570 1.330 ;/RECT 0.215 1.000 0.570 ;/' build/lef/eg_inv_1.lef \
    >$scratch/garbled.lef
sed '/^MACRO/d' build/lef/eg_inv_1.lef >$scratch/no_macro.lef
awk '/^  PIN (A|Y)$/ { skip = 1 } !skip { print } /^  END (A|Y)$/ { skip = 0 }' \
    build/lef/eg_inv_1.lef >$scratch/supplies_only.lef
expect 1 "unreadable line"            "${check[@]}" $scratch/garbled.lef
expect 1 "holds no MACRO"             "${check[@]}" $scratch/no_macro.lef
expect 1 "holds no signal pin"        "${check[@]}" $scratch/supplies_only.lef
expect 1 "cannot read"                "${check[@]}" $scratch/missing.lef
expect 1 "usage"                      "${check[@]}"

summary test_pin_escape
