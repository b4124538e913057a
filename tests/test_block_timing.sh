#!/usr/bin/env bash
# ------------------------------------------------------------------------
# test_block_timing.sh   cases of the block's timing report
# ------------------------------------------------------------------------

set -u
cd "$(dirname "$0")/.."
source tests/expect.sh
scratch=build/tests/block_timing
liberty=lib/eg_nearvt_carrycells__tt_025C_0v50.lib
netlist=build/block/eg_arith8_routed.v
spef=build/block/eg_arith8.spef

rm -rf "$scratch"
mkdir -p "$scratch"

cases=tests/cases/block_timing

# sta at tt on the given files
timing() {
    EG_STA_CORNER=tt_025C_0v50 EG_STA_LIB=$1 EG_STA_NETLIST=$2 EG_STA_SPEF=$3 \
        EG_STA_REPORT=$scratch/report.txt sta -no_init -exit block/sta.tcl
}

# A script's timing report at one corner, then report_checks at each
# output with the report's settings: SCRIPT CORNER NAME
timing_and_arrivals() {
    local script=$1 corner=$2 name=$3
    EG_STA_CORNER=$corner EG_STA_LIB=lib/eg_nearvt_carrycells__$corner.lib \
        EG_STA_NETLIST=$netlist EG_STA_SPEF=$spef EG_STA_REPORT=$scratch/$name.txt \
        sta -no_init -exit "$script" >$scratch/$name.log 2>&1 || return 1
    EG_STA_LIB=lib/eg_nearvt_carrycells__$corner.lib EG_STA_NETLIST=$netlist \
        EG_STA_TIMING=$scratch/$name.txt EG_STA_REPORT=$scratch/${name}_arrivals.txt \
        sta -no_init -exit tests/block_arrivals.tcl
}

worst() {
    tclsh tests/block_worst.tcl "$@"
}

# The routed block
expect 0 "incrementer from inc_a"          timing $liberty $netlist $spef
expect 0 "adder from add_"                 timing $liberty $netlist $spef
expect 0 "encoder from enc_req"            timing $liberty $netlist $spef
expect 0 "every driver of a signal net"    timing $liberty $netlist $spef

# A carry net without parasitics, and a SPEF cut short
index=$(awk '$2 == "u_add\\.carry[4]" { print $1 }' $spef)
awk -v net="$index" '$1 == "*D_NET" && $2 == net { skip = 1 } skip && $1 == "*END" { skip = 0; next } !skip' \
    $spef >$scratch/no_carry4.spef
head -c 4000 $spef >$scratch/cut.spef
expect 1 "drivers of signal nets have no parasitics" timing $liberty $netlist $scratch/no_carry4.spef
expect 1 "error"                           timing $liberty $netlist $scratch/cut.spef

# Inputs that cannot be read
sed 's/index_1 (/index_one (/' $liberty >$scratch/no_index.lib
expect 1 "has no index_1"                  timing $scratch/no_index.lib $netlist $spef
expect 1 "cannot read"                     timing $liberty $netlist $scratch/missing.spef
expect 1 "cannot read"                     timing $liberty $scratch/missing.v $spef
expect 1 "EG_STA_SPEF is not set"          env EG_STA_CORNER=tt_025C_0v50 EG_STA_LIB=$liberty \
    EG_STA_NETLIST=$netlist EG_STA_REPORT=$scratch/report.txt sta -no_init -exit block/sta.tcl

# Worst path of each sub-block against the latest arrival at its outputs
for corner in tt_025C_0v50 ss_n40C_0v50; do
    expect 0 "22 outputs written"          timing_and_arrivals block/sta.tcl $corner $corner
    for block in incrementer adder encoder; do
        expect 0 "$block's worst path ends" worst $scratch/$corner.txt $scratch/${corner}_arrivals.txt
    done
done

# The ranking by slack near a period of 1e9 ns, as block/sta.tcl had it
mkdir -p $scratch/tree/block
cp block/sta.tcl $scratch/tree/block/
expect 0 ""                                patch -p1 -d $scratch/tree -i "$PWD/tests/faults/block_worst_by_slack.patch"
expect 0 "22 outputs written"              timing_and_arrivals $scratch/tree/block/sta.tcl tt_025C_0v50 by_slack
expect 1 "adder's worst path, add_a.0. to add_co, takes 2301.2 ns, but add_s.7. arrives at 2757.9 ns" \
    worst $scratch/by_slack.txt $scratch/by_slack_arrivals.txt
expect 1 "incrementer's worst path, inc_a.1. to inc_co, takes 1376.8 ns, but inc_y.7. arrives at 1427.8 ns" \
    worst $scratch/by_slack.txt $scratch/by_slack_arrivals.txt

# Report cases, with the latest output last and first
for arrivals in $cases/arrivals.txt $cases/arrivals_reversed.txt; do
    expect 0 "adder's worst path ends at add_s.7. at 2757.9 ns" worst $cases/timing.txt $arrivals
    sed 's/add_s\[7\]: 2757.9 ns/add_co: 2548.8 ns/' $cases/timing.txt >$scratch/carry_out.txt
    expect 1 "add_co, takes 2548.8 ns, but add_s.7. arrives at 2757.9 ns" worst $scratch/carry_out.txt $arrivals
    sed 's/inc_y\[7\]: 1427.8 ns/inc_co: 1376.8 ns/' $cases/timing.txt >$scratch/inc_co.txt
    expect 1 "inc_co, takes 1376.8 ns, but inc_y.7. arrives at 1427.8 ns" worst $scratch/inc_co.txt $arrivals
done

# A worst path 0.1 ns short of its arrival, and 0.1 ns past it
sed 's/2757.9 ns/2757.8 ns/' $cases/timing.txt >$scratch/short.txt
sed 's/2757.9 ns/2758.0 ns/' $cases/timing.txt >$scratch/long.txt
expect 1 "takes 2757.8 ns, but add_s.7. arrives at 2757.9 ns" worst $scratch/short.txt $cases/arrivals.txt
expect 1 "takes 2758.0 ns, but add_s.7. arrives at 2757.9 ns" worst $scratch/long.txt $cases/arrivals.txt

# Either side of the rounding band of 0.05 ns
for delay in 2757.86 2757.94; do
    sed "s/2757.9 ns/$delay ns/" $cases/timing.txt >$scratch/inside.txt
    expect 0 "ends at add_s.7. at $delay ns" worst $scratch/inside.txt $cases/arrivals.txt
done
sed 's/2757.9 ns/2757.84 ns/' $cases/timing.txt >$scratch/short_band.txt
sed 's/2757.9 ns/2757.96 ns/' $cases/timing.txt >$scratch/long_band.txt
expect 1 "takes 2757.84 ns, but add_s.7. arrives at 2757.9 ns" worst $scratch/short_band.txt $cases/arrivals.txt
expect 1 "takes 2757.96 ns, but add_s.7. arrives at 2757.9 ns" worst $scratch/long_band.txt $cases/arrivals.txt

# Reports that are missing, cut short, garbled or of other settings
expect 1 "cannot read"                     worst $scratch/missing.txt $cases/arrivals.txt
expect 1 "cannot read"                     worst $cases/timing.txt $scratch/missing.txt
expect 1 "usage"                           worst $cases/timing.txt
head -n 87 $cases/arrivals.txt >$scratch/cut.txt
expect 1 "has no endpoint or no arrival"   worst $cases/timing.txt $scratch/cut.txt
sed 's/^ *2757.9   data arrival time/       27x7.9   data arrival time/' $cases/arrivals.txt >$scratch/garbled.txt
expect 1 "'27x7.9' is not a positive time" worst $cases/timing.txt $scratch/garbled.txt
{ cat $cases/arrivals.txt; echo "No paths found."; } >$scratch/no_paths.txt
expect 1 "found no path"                   worst $cases/timing.txt $scratch/no_paths.txt
{ cat $cases/arrivals.txt; sed 1,2d $cases/arrivals_reversed.txt; } >$scratch/twice.txt
expect 1 "a second path to"                worst $cases/timing.txt $scratch/twice.txt
sed '/ incrementer /d' $cases/timing.txt >$scratch/no_incrementer.txt
expect 1 "no worst path of the ports inc_\*" worst $scratch/no_incrementer.txt $cases/arrivals.txt
sed '$a tt_025C_0v50 encoder from enc_req[2] to enc_idx[0]: 1054.2 ns through 7 cells, 948.6 kHz' \
    $cases/timing.txt >$scratch/encoder.txt
expect 1 "no arrival at an output enc_\*"  worst $scratch/encoder.txt $cases/arrivals.txt
sed 's/through 8 cells/through eight cells/' $cases/timing.txt >$scratch/garbled_line.txt
expect 1 "cannot read"                     worst $scratch/garbled_line.txt $cases/arrivals.txt
sed 's/from add_a\[0\]/from inc_a[0]/' $cases/timing.txt >$scratch/across.txt
expect 1 "across two sub-blocks"           worst $scratch/across.txt $cases/arrivals.txt
sed 's/input slew 60 ns/input slew 30 ns/' $cases/timing.txt >$scratch/other_slew.txt
expect 1 "differ in their settings"        worst $scratch/other_slew.txt $cases/arrivals.txt

summary test_block_timing
