#!/usr/bin/env bash
# ------------------------------------------------------------------------
# test_block_flow.sh   cases of the block's place, route and stream
# ------------------------------------------------------------------------

set -u
cd "$(dirname "$0")/.."
source tests/expect.sh
scratch=build/tests/block_flow
liberty=lib/eg_nearvt_carrycells__tt_025C_0v50.lib

rm -rf "$scratch"
mkdir -p "$scratch"
[[ -s build/block/6_final.def && -s build/block/eg_arith8.v ]] \
    || { echo "test_block_flow: no routed block under build/block (make block)"; exit 1; }

# A copy of the block's scripts and inputs, with its own build folder
copy() {
    local name=$1
    local root=$scratch/$name
    mkdir -p "$root/build/block" "$root/build/gds" "$root/lib"
    cp -r block "$root/"
    cp $liberty "$root/lib/"
    cp build/block/eg_arith8.v build/block/6_final.def build/block/kit_tap_fill.lef "$root/build/block/"
    cp build/gds/eg_*.gds "$root/build/gds/"
    cp -r build/lef "$root/build/lef"
    echo "$root"
}

stream() {
    EG_ROOT=$1 ${PYTHON_EXE:-python3} $1/block/stream_gds.py
}

place_route() {
    (cd "$1" && EG_LEF_DIR=$PWD/build/lef timeout 300 openroad -exit -no_init -no_splash block/place_route.tcl)
}

# ------------------------------------------------------------------------
# Stream
# ------------------------------------------------------------------------

root=$(copy built)
expect 0 "written to"                            stream $root

root=$(copy no_maj3_gds)
rm $root/build/gds/eg_maj3_1.gds
expect 1 "eg_maj3_1 is placed .* is missing"     stream $root

root=$(copy kit_buffer)
sed -i '0,/ eg_inv_1 / s/ eg_inv_1 / sky130_fd_sc_hd__buf_1 /' $root/build/block/6_final.def
expect 1 "sky130_fd_sc_hd__buf_1 is placed .* no GDS of the library or kit" stream $root

root=$(copy no_components)
sed -i '/^COMPONENTS/,/^END COMPONENTS/d' $root/build/block/6_final.def
expect 1 "has no COMPONENTS section"             stream $root

root=$(copy empty_cell)
rm $root/build/gds/eg_inv_1.gds
${PYTHON_EXE:-python3} -c "
import klayout.db as db
layout = db.Layout()
layout.create_cell('eg_inv_1')
layout.write('$root/build/gds/eg_inv_1.gds')
"
expect 1 "holds no layout of eg_inv_1"           stream $root

# ------------------------------------------------------------------------
# Place and route
# ------------------------------------------------------------------------

# The half adder of commit a629b90, whose pin B has no way on from its
# mcon pad, with routing cut to one pass in the copy
root=$(copy walled)
cp tests/cases/pin_escape/eg_ha_1_walled.lef $root/build/lef/eg_ha_1.lef
patch -s -d $root -p1 <tests/cases/block_flow/one_route_pass.patch
expect 1 "detailed routing left [0-9]* violations" place_route $root

root=$(copy kit_cell_in_netlist)
sed -i '0,/eg_inv_1 / s/eg_inv_1 /sky130_fd_sc_hd__buf_1 /' $root/build/block/eg_arith8.v
expect 1 "sky130_fd_sc_hd__buf_1"                place_route $root

summary test_block_flow
