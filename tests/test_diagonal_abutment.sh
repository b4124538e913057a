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
passed=0
failed=0

# expect_failure NAME TEXT COMMAND...: the check must exit non-zero and say TEXT
expect_failure() {
    local name=$1 text=$2
    shift 2
    local output status
    output=$("$@" 2>&1)
    status=$?
    if ((status != 0)) && grep -q -- "$text" <<<"$output"; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
        echo "FAIL $name: exit $status, wanted '$text', got: ${output: -300}"
    fi
}

check=(tests/diagonal_abutment.py --out "$scratch/out")

# Missing layout
mkdir -p "$scratch/empty"
expect_failure missing_gds "no layout" \
    env PDK_ROOT="$pdk" "$python" "${check[@]}" --gds-dir "$scratch/empty" eg_inv_1

# Garbled layout
mkdir -p "$scratch/garbled"
echo "not a layout" >"$scratch/garbled/eg_inv_1.gds"
expect_failure garbled_gds "cannot read" \
    env PDK_ROOT="$pdk" "$python" "${check[@]}" --gds-dir "$scratch/garbled" eg_inv_1

# Layout of another cell under the name asked for
mkdir -p "$scratch/renamed"
cp build/gds/eg_nand3_1.gds "$scratch/renamed/eg_inv_1.gds"
expect_failure wrong_cell "holds no cell eg_inv_1" \
    env PDK_ROOT="$pdk" "$python" "${check[@]}" --gds-dir "$scratch/renamed" eg_inv_1

# No kit at all
expect_failure missing_kit "no kit layout" \
    env PDK_ROOT="$scratch/nokit" "$python" "${check[@]}" eg_inv_1

# The kit's cells but no rule deck, so nothing can be judged
mkdir -p "$scratch/nodeck/sky130A/libs.ref/sky130_fd_sc_hd/gds"
ln -s "$pdk/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds" \
    "$scratch/nodeck/sky130A/libs.ref/sky130_fd_sc_hd/gds/"
expect_failure missing_deck "no rule deck" \
    env PDK_ROOT="$scratch/nodeck" "$python" "${check[@]}" eg_inv_1

# No cell named
expect_failure no_cells "usage" \
    env PDK_ROOT="$pdk" "$python" "${check[@]}"

echo "test_diagonal_abutment: $passed passed, $failed failed"
((failed == 0))
