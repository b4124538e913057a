#!/usr/bin/env bash
# ------------------------------------------------------------------------
# test_gate_near_edge.sh   the planted near-edge gate against own checks
# ------------------------------------------------------------------------

set -u
cd "$(dirname "$0")/.."
python=${PYTHON_EXE:-python3}
pdk=${PDK_ROOT:-/opt/pdk}
rcfile=$pdk/sky130A/libs.tech/magic/sky130A.magicrc
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
source tests/expect.sh

# draw SCRIPT FOLDER: eg_inv_1 from SCRIPT, with eg::fet's margin check
# replaced, into FOLDER/eg_inv_1.gds
draw() {
    mkdir -p "$2"
    EG_ROOT=$PWD EG_CELL=eg_inv_1 EG_SCRIPT=$1 EG_GDS=$2/eg_inv_1.gds \
        timeout 120 magic -dnull -noconsole -rcfile "$rcfile" \
        tests/cases/gate_near_edge/draw_bare.tcl </dev/null
}

arrays() {
    env PDK_ROOT="$pdk" "$python" tests/diagonal_abutment.py \
        --gds-dir "$1" --out "$1/diagonal" eg_inv_1
}

# The planted cell script, in a copy
mkdir -p "$scratch/tree/cells/eg_inv_1"
cp cells/eg_inv_1/eg_inv_1.tcl "$scratch/tree/cells/eg_inv_1/"
expect 0 "" patch -p1 -d "$scratch/tree" -i "$PWD/tests/faults/inv_gate_near_edge.patch"
planted=$scratch/tree/cells/eg_inv_1/eg_inv_1.tcl

# Drawn without the margin check, the unchanged cell stays clean
expect 0 "draw_bare: Magic flags" draw cells/eg_inv_1/eg_inv_1.tcl "$scratch/clean"
expect 0 "implant check, 0 violations" arrays "$scratch/clean"

# The planted cell passes Magic, the kit's deck and the check on its own,
# and only a kit neighbour's hvtp beside it shows lvtn.9
expect 0 "draw_bare: Magic flags" draw "$planted" "$scratch/planted"
expect 0 "clean" \
    "$python" tests/implant_check.py --areaid "$scratch/planted/eg_inv_1.gds"
expect 1 "kit deck, 0 violations" arrays "$scratch/planted"
expect 1 "lvtn.9 in eg_inv_1 over eg_inv_1" arrays "$scratch/planted"

summary test_gate_near_edge
