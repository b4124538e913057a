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

# sta at tt on the given files
timing() {
    EG_STA_CORNER=tt_025C_0v50 EG_STA_LIB=$1 EG_STA_NETLIST=$2 EG_STA_SPEF=$3 \
        EG_STA_REPORT=$scratch/report.txt sta -no_init -exit block/sta.tcl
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

summary test_block_timing
