#!/usr/bin/env bash
# ------------------------------------------------------------------------
# test_edge.sh   cases of the edge bench and the input edge reading
# ------------------------------------------------------------------------

set -u
cd "$(dirname "$0")/.."
source tests/expect.sh
scratch=build/tests/edge
rm -rf "$scratch"
mkdir -p "$scratch"

[[ -s build/extracted/eg_inv_1.spice ]] \
    || { echo "test_edge: no extracted netlist of eg_inv_1 (make extract)"; exit 1; }
[[ -s build/char/edge/tt_025C_0v50/chain.txt ]] \
    || { echo "test_edge: no chain waveform under build/char/edge (make edges)"; exit 1; }

# copy NAME: a characteriser tree of its own, with the built netlists
copy() {
    local tree=$scratch/$1
    mkdir -p "$tree/cells" "$tree/build"
    cp -r char "$tree/"
    cp cells/library.tcl "$tree/cells/"
    cp -r build/extracted "$tree/build/"
    echo "$tree"
}

# ------------------------------------------------------------------------
# Edge bench
# ------------------------------------------------------------------------

tree=$(copy no_netlist)
rm -r "$tree/build/extracted"
expect 1 "has no extracted netlist"  tclsh $tree/char/edge.tcl $tree/shapes.txt
expect 0 ""                          test ! -e $tree/shapes.txt

tree=$(copy no_models)
expect 1 "ngspice failed: Error: Could not find library file" \
    env PDK_ROOT=$scratch/nokit tclsh $tree/char/edge.tcl $tree/shapes.txt --corner tt_025C_0v50
expect 0 ""                          test ! -e $tree/shapes.txt

tree=$(copy arguments)
expect 1 "not a corner"              tclsh $tree/char/edge.tcl $tree/shapes.txt --corner nokit_025C_0v50
expect 1 "usage"                     tclsh $tree/char/edge.tcl
expect 1 "usage"                     tclsh $tree/char/edge.tcl $tree/one.txt $tree/two.txt

# ------------------------------------------------------------------------
# Input edge against a reading of the chain's waveform
# ------------------------------------------------------------------------

chain=build/char/edge/tt_025C_0v50/chain.txt
expect 0 "edge_reading: 0 problems"  tclsh tests/edge_reading.tcl $chain

tree=$(copy fall_takes_rise_shape)
expect 0 "" patch -p1 -d "$tree" -i "$PWD/tests/faults/fall_takes_rise_shape.patch"
expect 1 "FAIL fall edge"            tclsh tests/edge_reading.tcl $chain $tree

# wave FILE RISE FALL: a waveform whose edges take RISE and FALL from 80 %
# to 99 % over their 20 to 80 % time, with a sample every 0.01 s
wave() {
    awk -v rise="$2" -v fall="$3" 'function level(t, a, r) {
            if (t < a) return 0
            if (t < a + 1) return 0.1 + 0.3 * (t - a)
            if (t < a + 1 + r / 0.95) return 0.4 + 0.095 * (t - a - 1) / r
            return 0.5
        }
        BEGIN { for (k = 0; k <= 1000; k++) { t = k / 100
            v = t < 5 ? level(t, 1, rise) : 0.5 - level(t, 6, fall)
            printf "%.6e %.6e\n", t, v } }' >"$1"
}

# The deck's tails, 1.0166 rising and 0.8846 falling, against readings
# just inside and just past the 5 % band
wave $scratch/rise_inside.txt 0.9684 0.8846
wave $scratch/rise_past.txt 0.9677 0.8846
wave $scratch/fall_inside.txt 1.0166 0.9287
wave $scratch/fall_past.txt 1.0166 0.9294
expect 0 "edge_reading: 0 problems"  tclsh tests/edge_reading.tcl $scratch/rise_inside.txt
expect 1 "FAIL rise edge"            tclsh tests/edge_reading.tcl $scratch/rise_past.txt
expect 0 "edge_reading: 0 problems"  tclsh tests/edge_reading.tcl $scratch/fall_inside.txt
expect 1 "FAIL fall edge"            tclsh tests/edge_reading.tcl $scratch/fall_past.txt

head -n 50 $chain >$scratch/short.txt
expect 1 "too few for an edge"       tclsh tests/edge_reading.tcl $scratch/short.txt
sed '200s/e-0/x-0/' $chain >$scratch/garbled.txt
expect 1 "garbled.txt:200: cannot read" tclsh tests/edge_reading.tcl $scratch/garbled.txt
expect 1 "no waveform"               tclsh tests/edge_reading.tcl $scratch/none.txt
awk 'NR < 200 || $2 < 0.2' $chain >$scratch/never_high.txt
expect 1 "never rises through 0.4 V" tclsh tests/edge_reading.tcl $scratch/never_high.txt
expect 1 "usage"                     tclsh tests/edge_reading.tcl

summary test_edge
