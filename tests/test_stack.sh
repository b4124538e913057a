#!/usr/bin/env bash
# ------------------------------------------------------------------------
# test_stack.sh   cases of the nand3 stack bench and its estimate
# ------------------------------------------------------------------------

set -u
cd "$(dirname "$0")/.."
source tests/expect.sh
config=signoff/eg_nearvt_carrycells.toml
runs=build/signoff/eg_nearvt_carrycells.sim.stack_nand3/spec/stack_nand3
post=(tclsh benches/stack_nand3.tcl)
check=(tclsh tests/stack_estimate.tcl)
netlist=build/extracted/eg_nand3_1.spice
cases=tests/cases/stack
scratch=build/tests/stack_cases

rm -rf build/tests/stack_estimate "$scratch"
mkdir -p "$scratch"

# The bench at both corners, as signoff runs it
for corner in tt_025C_0v50 ss_n40C_0v50; do
    expect 0 "" signoff sim $config stack_nand3 --corner $corner
    cp $runs/$corner/run.log $scratch/$corner.log 2>/dev/null
done
tt=$scratch/tt_025C_0v50.log
ss=$scratch/ss_n40C_0v50.log

# Figures of the bench's own runs
expect 0 "leakage_ratio_1off_2off = "        "${post[@]}" $tt
expect 0 "no leakage_ratio_1off_2off"        "${post[@]}" $ss
expect 0 "state off_abc is unresolved"       "${post[@]}" $ss

# Least and greatest in both orders, and the resolution threshold
expect 0 "leakage_ratio_1off_2off = 1.6667"  "${post[@]}" $cases/ordered.out
expect 0 "leakage_ratio_1off_2off = 1.6667"  "${post[@]}" $cases/reordered.out
expect 0 "leakage_ratio_2off_3off = 1.6000"  "${post[@]}" $cases/ordered.out
sed 's/gmin\(_low\)\?\.bc 80e-15/gmin\1.bc 0.49e-15/' $cases/ordered.out >$scratch/below.log
sed 's/gmin\(_low\)\?\.bc 80e-15/gmin\1.bc 0.51e-15/' $cases/ordered.out >$scratch/above.log
expect 0 "state off_bc is unresolved"        "${post[@]}" $scratch/below.log
expect 0 "no leakage_ratio_1off_2off"        "${post[@]}" $scratch/below.log
expect 0 "leakage_ratio_1off_2off = 1.6667"  "${post[@]}" $scratch/above.log

# The gmin repeat just inside and past 2 %
sed 's/gmin_low\.ab 100e-15/gmin_low.ab 101.9e-15/' $cases/ordered.out >$scratch/moved_inside.log
sed 's/gmin_low\.ab 100e-15/gmin_low.ab 102.1e-15/' $cases/ordered.out >$scratch/moved_past.log
expect 0 "leakage_ratio_1off_2off = 1.6667"  "${post[@]}" $scratch/moved_inside.log
expect 1 "moved 2.10 %"                      "${post[@]}" $scratch/moved_past.log

# The output just inside and past 10 % of VDD from the rail
sed 's/^\(stack gmin\.b .*\) 0\.5$/\1 0.451/' $cases/ordered.out >$scratch/output_inside.log
sed 's/^\(stack gmin\.b .*\) 0\.5$/\1 0.449/' $cases/ordered.out >$scratch/output_past.log
expect 0 "leakage_ratio_1off_2off = 1.6667"  "${post[@]}" $scratch/output_inside.log
expect 1 "state b: Y is at 0.449 V, not high" "${post[@]}" $scratch/output_past.log

# Logs that cannot be read
sed 's/gmin\.ac 120e-15/gmin.ac 12O.0e-15/' $cases/ordered.out >$scratch/garbled.log
sed '/gmin_low\.bc/d' $cases/ordered.out >$scratch/missing_state.log
sed '/^supply/d' $cases/ordered.out >$scratch/missing_supply.log
sed 's/^\(stack gmin\.abc\) .*/&\n\1 50e-15 1e-15 -51e-15 0.0485 0.016 0.5/' $cases/ordered.out >$scratch/twice.log
sed 's/gmin\.ab 100e-15/gmin.ab -100e-15/' $cases/ordered.out >$scratch/negative.log
{ cat $cases/ordered.out; echo "Error: no such vector"; } >$scratch/error.log
expect 1 "cannot read\|no ngspice log"       "${post[@]}" $scratch/missing.log
expect 1 "not a number"                      "${post[@]}" $scratch/garbled.log
expect 1 "no result for stack gmin_low.bc"   "${post[@]}" $scratch/missing_state.log
expect 1 "no result for supply vdd"          "${post[@]}" $scratch/missing_supply.log
expect 1 "appears twice"                     "${post[@]}" $scratch/twice.log
expect 1 "reading is not positive"           "${post[@]}" $scratch/negative.log
expect 1 "ngspice reported"                  "${post[@]}" $scratch/error.log
expect 2 "usage"                             env -u SIGNOFF_DIR "${post[@]}" a b

# Second estimate against the bench at tt
"${post[@]}" $tt >$scratch/figures.txt 2>&1
expect 0 "stack_estimate: 0 problems"        "${check[@]}" $scratch/figures.txt $netlist
expect 0 "reused from"                       "${check[@]}" $scratch/figures.txt $netlist

# Figures off by a factor of 2, or of the wrong sense
for name in n1_off_ab_mv leakage_off_ab_fa leakage_ratio_1off_2off; do
    for factor in 2 0.5; do
        awk -v name=$name -v factor=$factor \
            '$1 == name { $3 = $3 * factor } { print }' $scratch/figures.txt >$scratch/${name}_$factor.txt
        expect 1 "FAIL" "${check[@]}" $scratch/${name}_$factor.txt $netlist
    done
done
awk '$1 == "leakage_ratio_1off_2off" { $3 = 1 / $3 } { print }' $scratch/figures.txt >$scratch/inverted.txt
expect 1 "FAIL one off over two off"         "${check[@]}" $scratch/inverted.txt $netlist

# The band just inside and past either end, from the estimate of n1
estimate=$("${check[@]}" $scratch/figures.txt $netlist | awk '/n1 with A and B off/ { print $8 }')
for factor in 1.299 1.301 0.7700 0.7685; do
    awk -v estimate="$estimate" -v factor=$factor \
        '$1 == "n1_off_ab_mv" { $3 = estimate * factor } { print }' $scratch/figures.txt >$scratch/band_$factor.txt
done
expect 0 "stack_estimate: 0 problems"        "${check[@]}" $scratch/band_1.299.txt $netlist
expect 1 "FAIL n1 with A and B off"          "${check[@]}" $scratch/band_1.301.txt $netlist
expect 0 "stack_estimate: 0 problems"        "${check[@]}" $scratch/band_0.7700.txt $netlist
expect 1 "FAIL n1 with A and B off"          "${check[@]}" $scratch/band_0.7685.txt $netlist

# Estimates that cannot run
sed 's/^n1_off_ab_mv = .*/n1_off_ab_mv = 3x.2/' $scratch/figures.txt >$scratch/figures_garbled.txt
grep -v '^leakage_off_ab_fa' $scratch/figures.txt >$scratch/figures_missing.txt
sed 's/ B n2 / A n2 /' $netlist >$scratch/no_middle.spice
expect 1 "cannot read the bench's figures"   "${check[@]}" $scratch/none.txt $netlist
expect 1 "is not a number"                   "${check[@]}" $scratch/figures_garbled.txt $netlist
expect 1 "holds no figure leakage_off_ab_fa" "${check[@]}" $scratch/figures_missing.txt $netlist
expect 1 "has no extracted netlist"          "${check[@]}" $scratch/figures.txt $scratch/none.spice
expect 1 "0 devices from n1 to n2"           "${check[@]}" $scratch/figures.txt $scratch/no_middle.spice
expect 1 "usage"                             "${check[@]}" $scratch/figures.txt

summary test_stack
