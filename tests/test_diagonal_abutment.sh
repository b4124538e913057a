#!/usr/bin/env bash
# ------------------------------------------------------------------------
# test_diagonal_abutment.sh   bad inputs to the diagonal abutment check
# ------------------------------------------------------------------------

set -u
cd "$(dirname "$0")/.."
python=${PYTHON_EXE:-python3}
pdk=${PDK_ROOT:-/opt/pdk}
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
source tests/expect.sh

check=(tests/diagonal_abutment.py --out "$scratch/out")

# Missing layout
mkdir -p "$scratch/empty"
expect 1 "no layout" \
    env PDK_ROOT="$pdk" "$python" "${check[@]}" --gds-dir "$scratch/empty" eg_inv_1

# Garbled layout
mkdir -p "$scratch/garbled"
echo "not a layout" >"$scratch/garbled/eg_inv_1.gds"
expect 1 "cannot read" \
    env PDK_ROOT="$pdk" "$python" "${check[@]}" --gds-dir "$scratch/garbled" eg_inv_1

# Layout of another cell under the name asked for
mkdir -p "$scratch/renamed"
cp build/gds/eg_nand3_1.gds "$scratch/renamed/eg_inv_1.gds"
expect 1 "holds no cell eg_inv_1" \
    env PDK_ROOT="$pdk" "$python" "${check[@]}" --gds-dir "$scratch/renamed" eg_inv_1

# No kit at all
expect 1 "no kit layout" \
    env PDK_ROOT="$scratch/nokit" "$python" "${check[@]}" eg_inv_1

# The kit's cells but no rule deck, so nothing can be judged
mkdir -p "$scratch/nodeck/sky130A/libs.ref/sky130_fd_sc_hd/gds"
ln -s "$pdk/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds" \
    "$scratch/nodeck/sky130A/libs.ref/sky130_fd_sc_hd/gds/"
expect 1 "no rule deck" \
    env PDK_ROOT="$scratch/nodeck" "$python" "${check[@]}" eg_inv_1

# Cases spaced by the widest cell, named first or last: eg_ha_1 is 5.06 um
# wide and eg_inv_1 1.38 um, which take 2 x 5.06 + 3 and 2 x 1.38 + 3 um
expect 0 "cases 14 um apart" \
    env PDK_ROOT="$pdk" "$python" "${check[@]}" eg_ha_1 eg_inv_1
expect 0 "cases 14 um apart" \
    env PDK_ROOT="$pdk" "$python" "${check[@]}" eg_inv_1 eg_ha_1
expect 0 "cases 6 um apart" \
    env PDK_ROOT="$pdk" "$python" "${check[@]}" eg_inv_1

# No cell named
expect 1 "usage" \
    env PDK_ROOT="$pdk" "$python" "${check[@]}"

summary test_diagonal_abutment
