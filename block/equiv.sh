#!/usr/bin/env bash
# ------------------------------------------------------------------------
# equiv.sh   a gate netlist of eg_arith8 against its RTL
# ------------------------------------------------------------------------

set -euo pipefail
cd "$(dirname "$0")/.."

if (($# != 2)); then
    echo "usage: block/equiv.sh NETLIST.v LOG"
    exit 2
fi
netlist=$1
log=$2

# The supply ports of a routed netlist are no longer ports in the proof,
# and the cell models have none. OpenROAD writes no tap or fill cell.
models=(cells/eg_*/eg_*.v)
for path in "$netlist" "${models[@]}"; do
    [[ -r $path ]] || { echo "equiv: cannot read $path"; exit 1; }
done

# SAT proves the miter's outputs equal for every input; a counterexample
# or any other end fails
mkdir -p "$(dirname "$log")"
if ! timeout 120 yosys -q -l "$log" -p "
    read_verilog block/eg_arith8.v
    hierarchy -check -top eg_arith8
    proc
    flatten
    rename eg_arith8 gold
    hierarchy -top gold
    design -stash gold
    read_verilog ${models[*]}
    read_verilog $netlist
    hierarchy -check -top eg_arith8
    delete -port eg_arith8/w:VPWR eg_arith8/w:VGND
    flatten
    rename eg_arith8 gate
    hierarchy -top gate
    design -copy-from gold -as gold gold
    miter -equiv -flatten -make_outputs gold gate miter
    hierarchy -top miter
    sat -verify -prove trigger 0 -show-ports miter
" >/dev/null 2>&1; then
    grep -E "ERROR|FAIL|\\\\in_|\\\\gold_|\\\\gate_" "$log" | tail -40 || true
    echo "equiv: $netlist differs from block/eg_arith8.v, or the proof did not finish (see $log)"
    exit 1
fi
grep -q "SAT proof finished - no model found: SUCCESS" "$log" \
    || { echo "equiv: $log does not say that the proof succeeded"; exit 1; }
echo "equiv: $netlist equals block/eg_arith8.v for every input"
