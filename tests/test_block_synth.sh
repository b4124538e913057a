#!/usr/bin/env bash
# ------------------------------------------------------------------------
# test_block_synth.sh   cases of the block's synthesis checks
# ------------------------------------------------------------------------

set -u
cd "$(dirname "$0")/.."
source tests/expect.sh
liberty=lib/eg_nearvt_carrycells__tt_025C_0v50.lib
scratch=build/tests/block_synth
cells=(python3 block/check_cells.py)

rm -rf "$scratch"
mkdir -p "$scratch"

# Synthesis of a copy of the block's sources, with an optional patch
synthesise() {
    local name=$1 patch=${2:-}
    local copy=$scratch/$name
    mkdir -p "$copy/build/block" "$copy/lib"
    cp -r block "$copy/"
    cp $liberty "$copy/lib/"
    for model in cells/eg_*/eg_*.v; do
        mkdir -p "$copy/$(dirname "$model")"
        cp "$model" "$copy/$model"
    done
    if [[ -n $patch ]]; then
        patch -s -d "$copy" -p1 <"$patch" || return 1
    fi
    (cd "$copy" && yosys -q -l build/block/synth.log block/synth.ys >/dev/null 2>&1)
    echo "synthesised $name"
}

# The block as built
expect 0 "synthesised built"             synthesise built
expect 0 "holds 41 cells of 6 types"     "${cells[@]}" $liberty $scratch/built/build/block/stat.json eg_arith8
expect 0 "equals block/eg_arith8.v"      bash $scratch/built/block/equiv.sh build/block/eg_arith8.v build/block/equiv.log

# Planted slips of the construction, each in its own copy
for name in ha_outputs_swapped nor_input_dropped nand_rule_dropped; do
    expect 0 "synthesised $name"         synthesise $name tests/cases/block/$name.patch
done
expect 0 "all in"                        "${cells[@]}" $liberty $scratch/ha_outputs_swapped/build/block/stat.json eg_arith8
expect 1 "differs from block/eg_arith8.v" bash $scratch/ha_outputs_swapped/block/equiv.sh build/block/eg_arith8.v build/block/equiv.log
expect 1 "differs from block/eg_arith8.v" bash $scratch/nor_input_dropped/block/equiv.sh build/block/eg_arith8.v build/block/equiv.log
expect 1 'not in .*: \$_NAND_ ('         "${cells[@]}" $liberty $scratch/nand_rule_dropped/build/block/stat.json eg_arith8

# One foreign cell, first or last by name among the library's
stat=$scratch/built/build/block/stat.json
sed 's/"eg_a21oi_1": 3,/"eg_a21oi_1": 3, "aaa_buf_1": 1,/' $stat >$scratch/foreign_first.json
sed 's/"eg_nand3_1": 12/"eg_nand3_1": 12, "zzz_buf_1": 1/' $stat >$scratch/foreign_last.json
expect 1 "not in .*: aaa_buf_1 (1)"      "${cells[@]}" $liberty $scratch/foreign_first.json eg_arith8
expect 1 "not in .*: zzz_buf_1 (1)"      "${cells[@]}" $liberty $scratch/foreign_last.json eg_arith8

# A library cell missing from the Liberty file
sed '/cell ("eg_maj3_1")/,$ s/cell ("eg_maj3_1")/cell ("eg_maj3_2")/' $liberty >$scratch/no_maj3.lib
expect 1 "not in .*: eg_maj3_1 (1)"      "${cells[@]}" $scratch/no_maj3.lib $stat eg_arith8

# Inputs that cannot be read
printf '{ "modules": { "\\\\eg_arith8": { "num_cells_by_type": {} } } }\n' >$scratch/empty.json
sed 's/"eg_fa_1": 8/"eg_fa_1": "eight"/' $stat >$scratch/garbled_count.json
head -c 200 $stat >$scratch/truncated.json
: >$scratch/no_cells.lib
expect 1 "cannot read"                   "${cells[@]}" $liberty $scratch/missing.json eg_arith8
expect 1 "cannot read"                   "${cells[@]}" $scratch/missing.lib $stat eg_arith8
expect 1 "defines no cell"               "${cells[@]}" $scratch/no_cells.lib $stat eg_arith8
expect 1 "is not JSON"                   "${cells[@]}" $liberty $scratch/truncated.json eg_arith8
expect 1 "has no cell counts of module nokit_top" "${cells[@]}" $liberty $stat nokit_top
expect 1 "lists no cell"                 "${cells[@]}" $liberty $scratch/empty.json eg_arith8
expect 1 "gives eg_fa_1 the count"       "${cells[@]}" $liberty $scratch/garbled_count.json eg_arith8

# Netlists that cannot be proved
printf 'module eg_arith8 (input x;\n' >$scratch/garbled.v
expect 1 "cannot read"                   bash block/equiv.sh $scratch/missing.v $scratch/equiv_missing.log
expect 1 "differs from block/eg_arith8.v" bash block/equiv.sh $scratch/garbled.v $scratch/equiv_garbled.log

summary test_block_synth
