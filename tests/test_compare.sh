#!/usr/bin/env bash
# ------------------------------------------------------------------------
# test_compare.sh   cases of the kit comparison bench
# ------------------------------------------------------------------------

set -u
cd "$(dirname "$0")/.."
source tests/expect.sh
cases=tests/cases/compare
scratch=build/tests/compare
figures=build/compare/kit_comparison.txt
ss=ss_n40C_0v50
tt=tt_025C_0v50
rm -rf "$scratch"
mkdir -p "$scratch"

[[ -s $figures ]] || { echo "test_compare: no figures $figures (make compare)"; exit 1; }
for cell in eg_inv_1 sky130_fd_sc_hd__inv_1; do
    [[ -s build/extracted/$cell.spice ]] \
        || { echo "test_compare: no extracted netlist build/extracted/$cell.spice (make compare)"; exit 1; }
done

# Procedures
tclsh tests/compare_units.tcl
units=$?

# copy NAME: a bench tree of its own, with the built netlists
copy() {
    local tree=$scratch/$1
    mkdir -p "$tree/cells/eg_inv_1" "$tree/build"
    cp -r char "$tree/"
    cp cells/library.tcl "$tree/cells/"
    cp cells/eg_inv_1/eg_inv_1.lef "$tree/cells/eg_inv_1/"
    cp -r build/extracted "$tree/build/"
    echo "$tree"
}

# ------------------------------------------------------------------------
# The kit's inv_1 at ss_n40C_0v50 (DR-8, DR-9)
# ------------------------------------------------------------------------

# Both edges are measured to completion and lie in milliseconds
for edge in rise fall; do
    expect 0 "kit inv_1 $edge .* ns, in milliseconds" awk -v corner=$ss -v edge=$edge '
        $1 == "delay" && $2 == corner && $3 == "eg_inv_1" && $4 == "kit" && $8 == edge {
            found++
            printf "kit inv_1 %s %s ns%s\n", edge, $9, ($9 + 0 >= 1e6 && $9 + 0 < 1e9 ? ", in milliseconds" : "")
        }
        END { if (found != 1) print found + 0 " lines" }' $figures
done

# The kit's SPICE netlist leaks the junction default, far above the cell
# extracted with its junction areas, in each input state
for state in '!A' 'A'; do
    expect 0 "differ by more than 100 times" awk -v corner=$ss -v state="$state" '
        $1 == "leakage" && $2 == corner && $3 == "eg_inv_1" && $5 == state { power[$4] = $6; status[$4] = $7 }
        END {
            if (!("kit" in power) || !("kit_spice" in power) || power["kit"] <= 0) { print "no figures"; exit }
            ratio = power["kit_spice"] / power["kit"]
            printf "kit inv_1 leakage with %s: SPICE netlist %g pW (%s), extracted %g pW (%s), ratio %.0f%s\n",
                state, power["kit_spice"], status["kit_spice"], power["kit"], status["kit"], ratio,
                (ratio > 100 ? ", differ by more than 100 times" : "")
        }' $figures
done

# At tt_025C_0v50 every state of both sides resolves
expect 0 "^0 states at $tt that do not resolve$" awk -v corner=$tt '
    $1 == "leakage" && $2 == corner && $NF != "resolved" { count++ }
    END { printf "%d states at %s that do not resolve\n", count, corner }' $figures

# A ratio at ss_n40C_0v50 that the bench leaves unresolved needs the row
# miss:kit_comparison_ss, and the row goes once none is
unresolved=$(grep -c "^ratio $ss .* unresolved" $figures)
listed=$(grep -c "^miss:kit_comparison_ss " signoff/pending)
expect 0 "^$unresolved unresolved, $((unresolved > 0 ? 1 : 0)) listed$" echo "$unresolved unresolved, $listed listed"

# ------------------------------------------------------------------------
# Hand calculations, and bench copies that they must catch
# ------------------------------------------------------------------------

expect 0 "0 of 3 checks outside their band" tclsh tests/hand_compare.tcl $figures delay energy leakage

# One copy on each side of a fanout of four leaves the delay outside the
# hand calculation's band
tree=$(copy compare_fanout_one)
expect 0 ""                          patch -p1 -d "$tree" -i "$PWD/tests/faults/compare_fanout_one.patch"
expect 0 "compare: wrote"            env CHAR_JOBS=2 tclsh $tree/char/compare.tcl --corner $ss eg_inv_1
expect 1 "rise delay at $ss (ns): .* FAIL" \
    tclsh tests/hand_compare.tcl $tree/build/compare/kit_comparison.txt delay

# Triggered on the input's other edge, the measure waits for a crossing
# that comes a window later or never, and the bench refuses the run
tree=$(copy compare_trig_swapped)
expect 0 ""                          patch -p1 -d "$tree" -i "$PWD/tests/faults/compare_trig_swapped.patch"
expect 1 "a measure did not trigger" env CHAR_JOBS=2 tclsh $tree/char/compare.tcl --corner $ss eg_inv_1
expect 0 ""                          test ! -e $tree/build/compare/kit_comparison.txt

# Each figure just inside and just past its band, on both sides, from
# the hand values of the run above
tclsh tests/hand_compare.tcl $figures delay energy leakage >$scratch/hand.txt
# band_case NAME PATTERN KEY FACTOR: the figures with the line KEY set to
# FACTOR times the hand value on the report line that matches PATTERN
band_case() {
    local hand
    hand=$(awk -v pattern="$2" '$0 ~ pattern && / bench / {
        for (k = 1; k < NF; k++) if ($k == "hand") { sub(/,$/, "", $(k + 1)); print $(k + 1) } }' $scratch/hand.txt)
    awk -v key="$3" -v value="$(awk -v h="$hand" -v f="$4" 'BEGIN { printf "%.6g", h * f }')" '
        index($0, key " ") == 1 { $(NF - ($1 == "leakage")) = value } { print }' $figures \
        >$scratch/band_$1_$4.txt
    echo $scratch/band_$1_$4.txt
}
rise="delay $ss eg_inv_1 kit A Y negative_unate rise"
energy="energy $tt eg_inv_1 own A Y negative_unate"
leakage="leakage $tt eg_inv_1 kit !A"
for factor in 1.49 0.672; do
    expect 0 "0 of 1 checks" tclsh tests/hand_compare.tcl $(band_case delay "rise delay" "$rise" $factor) delay
done
for factor in 1.51 0.662; do
    expect 1 "1 of 1 checks" tclsh tests/hand_compare.tcl $(band_case delay "rise delay" "$rise" $factor) delay
done
expect 0 "0 of 1 checks" tclsh tests/hand_compare.tcl $(band_case energy "energy per" "$energy" 1.29) energy
expect 1 "1 of 1 checks" tclsh tests/hand_compare.tcl $(band_case energy "energy per" "$energy" 1.31) energy
expect 0 "0 of 1 checks" tclsh tests/hand_compare.tcl $(band_case leakage "leakage with" "$leakage" 0.81) leakage
expect 1 "1 of 1 checks" tclsh tests/hand_compare.tcl $(band_case leakage "leakage with" "$leakage" 0.79) leakage

expect 1 "cannot read the comparison's figures" tclsh tests/hand_compare.tcl $scratch/missing.txt delay
expect 1 "usage"                                tclsh tests/hand_compare.tcl $figures power
grep -v "^delay $ss eg_inv_1 kit A Y negative_unate rise " $figures >$scratch/no_rise.txt
expect 1 "holds 0 lines"                        tclsh tests/hand_compare.tcl $scratch/no_rise.txt delay

# ------------------------------------------------------------------------
# Runs that must fail, and a cell that does not switch
# ------------------------------------------------------------------------

tree=$(copy no_netlist)
rm $tree/build/extracted/sky130_fd_sc_hd__inv_1.spice
expect 1 "has no extracted netlist .*sky130_fd_sc_hd__inv_1.spice" tclsh $tree/char/compare.tcl --corner $tt eg_inv_1
expect 0 ""                          test ! -e $tree/build/compare/kit_comparison.txt

# A window far shorter than the chain leaves the delay measures untriggered
tree=$(copy short_window)
expect 1 "a measure did not trigger, while the DC points of the final states reach" \
    env CHAR_JOBS=2 tclsh $tree/char/compare.tcl --settle 0.01 --corner $tt eg_inv_1
expect 0 ""                          test ! -e $tree/build/compare/kit_comparison.txt

tree=$(copy catalogue)
cat $cases/eg_test_fight.tcl >>$tree/cells/library.tcl
mkdir -p $tree/cells/eg_test_fight
cp $cases/eg_test_fight.lef $tree/cells/eg_test_fight/
cp $cases/eg_test_fight.spice $tree/build/extracted/
expect 1 "eg_test_nokit names no nearest kit cell" tclsh $tree/char/compare.tcl --corner $tt eg_test_nokit
expect 1 "eg_test_nand is not in cells/library.tcl" tclsh $tree/char/compare.tcl --corner $tt eg_test_nand
expect 1 "nokit is not a corner"     tclsh $tree/char/compare.tcl --corner nokit eg_inv_1
expect 1 "usage"                     tclsh $tree/char/compare.tcl eg_inv_1

# The fighting inverter's output never reaches the band, so its chain is
# reported as not switching and the run goes on
expect 0 "compare: wrote"            env CHAR_JOBS=2 tclsh $tree/char/compare.tcl --corner $tt eg_test_fight
out=$tree/build/compare/kit_comparison.txt
expect 0 "^delay $tt eg_test_fight own A Y negative_unate rise not_switching$" cat $out
expect 0 "^delay $tt eg_test_fight own A Y negative_unate fall not_switching$" cat $out
expect 0 "^ratio $tt eg_test_fight delay_mean not_switching delay_greatest not_switching " cat $out
expect 0 "^delay $tt eg_test_fight kit A Y negative_unate rise [0-9]" cat $out
expect 0 "^     - not switching$"   grep -A1 "^   \* - eg_test_fight$" $tree/build/compare/kit_comparison_tables.rst

((units == 0)) || failed=$((failed + 1))
summary test_compare
