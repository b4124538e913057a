#!/usr/bin/env bash
# ------------------------------------------------------------------------
# test_edge.sh   cases of the edge bench and its rows in the Liberty
# ------------------------------------------------------------------------

set -u
cd "$(dirname "$0")/.."
source tests/expect.sh
scratch=build/tests/edge
rm -rf "$scratch"
mkdir -p "$scratch"

# The run of make edges, the shape file it wrote and the libraries built
# from it; each can be pointed elsewhere
edges=${EDGE_RUN:-build/char/edge}
shapes=${EDGE_SHAPES:-char/edge_shapes.txt}
libraries=${EDGE_LIBRARIES:-build/lib}
lib_tt=$libraries/eg_nearvt_carrycells__tt_025C_0v50.lib
lib_ss=$libraries/eg_nearvt_carrycells__ss_n40C_0v50.lib

[[ -s build/extracted/eg_inv_1.spice ]] \
    || { echo "test_edge: no extracted netlist of eg_inv_1 (make extract)"; exit 1; }
[[ -s $edges/population.txt ]] \
    || { echo "test_edge: no edge bench run under $edges (make edges)"; exit 1; }
[[ -s $lib_tt && -s $lib_ss ]] \
    || { echo "test_edge: no Liberty files under $libraries (make liberty)"; exit 1; }

# copy NAME: a characteriser tree of its own, with the built netlists
copy() {
    local tree=$scratch/$1
    mkdir -p "$tree/cells" "$tree/build"
    cp -r char "$tree/"
    cp cells/library.tcl "$tree/cells/"
    cp -r build/extracted "$tree/build/"
    echo "$tree"
}

# edge_copy NAME: the bench run's population and waveforms
edge_copy() {
    local run=$scratch/$1 waves target
    mkdir -p "$run"
    cp "$edges/population.txt" "$run/"
    for waves in "$edges"/*/*/waves.txt; do
        target=$run/${waves#"$edges"/}
        mkdir -p "$(dirname "$target")"
        cp "$waves" "$target"
    done
    echo "$run"
}

# ------------------------------------------------------------------------
# Edge bench
# ------------------------------------------------------------------------

tree=$(copy no_netlist)
rm -r "$tree/build/extracted"
expect 1 "has no extracted netlist"  tclsh $tree/char/edge.tcl $tree/shapes.txt
expect 0 ""                          test ! -e $tree/shapes.txt -a ! -e $tree/build/char/edge/population.txt

tree=$(copy no_models)
expect 1 "ngspice failed: Error: Could not find library file" \
    env PDK_ROOT=$scratch/nokit tclsh $tree/char/edge.tcl $tree/shapes.txt --corner tt_025C_0v50
expect 0 ""                          test ! -e $tree/shapes.txt -a ! -e $tree/build/char/edge/population.txt

tree=$(copy no_path)
rm $tree/char/paths/mixed.v
expect 1 "cannot read netlist .*char/paths/mixed.v" \
    tclsh $tree/char/edge.tcl $tree/shapes.txt --corner tt_025C_0v50
expect 0 ""                          test ! -e $tree/shapes.txt -a ! -e $tree/build/char/edge/population.txt

tree=$(copy arguments)
expect 1 "not a corner"              tclsh $tree/char/edge.tcl $tree/shapes.txt --corner nokit_025C_0v50
expect 1 "usage"                     tclsh $tree/char/edge.tcl
expect 1 "usage"                     tclsh $tree/char/edge.tcl $tree/one.txt $tree/two.txt
expect 1 "usage"                     tclsh $tree/char/edge.tcl $tree/shapes.txt --corner
expect 0 ""                          test ! -e $tree/shapes.txt -a ! -e $tree/build/char/edge/population.txt

# ------------------------------------------------------------------------
# Rows against the edges that chose them
# ------------------------------------------------------------------------

read=(tclsh tests/edge_reading.tcl --edges "$edges" --shapes "$shapes")
edit=(tclsh tests/cases/edge/edit_waveform.tcl)

expect 0 "edge_reading: 0 problems"  "${read[@]}" tt_025C_0v50 60 $lib_tt
expect 0 "edge_reading: 0 problems"  "${read[@]}" ss_n40C_0v50 6000 $lib_ss

# A row of another slew, and the falling row in place of the rising one
expect 0 "1 row replaced"            "${edit[@]}" $lib_tt $scratch/tt_slew.lib rise 60 rise 120
expect 1 "FAIL rise Liberty"         "${read[@]}" tt_025C_0v50 60 $scratch/tt_slew.lib
expect 0 "1 row replaced"            "${edit[@]}" $lib_tt $scratch/tt_edge.lib rise 60 fall 60
expect 1 "FAIL rise Liberty"         "${read[@]}" tt_025C_0v50 60 $scratch/tt_edge.lib
expect 0 "1 row replaced"            "${edit[@]}" $lib_ss $scratch/ss_slew.lib fall 6000 fall 3000
expect 1 "FAIL fall Liberty"         "${read[@]}" ss_n40C_0v50 6000 $scratch/ss_slew.lib
expect 0 "1 row replaced"            "${edit[@]}" $lib_ss $scratch/ss_edge.lib rise 6000 fall 6000
expect 1 "FAIL rise Liberty"         "${read[@]}" ss_n40C_0v50 6000 $scratch/ss_edge.lib

# The tail of the rising row at tt just inside and just past the band,
# from the ratio that the committed row gives
ratio=$("${read[@]}" tt_025C_0v50 60 $lib_tt | awk '$1 == "rise" && $2 == "Liberty" { print $(NF - 1) }' | tr -d ,)
for case in "1.0048 0" "1.0052 1"; do
    read -r target status <<<"$case"
    factor=$(awk -v target=$target -v ratio="$ratio" 'BEGIN { printf "%.6f", target / ratio }')
    expect 0 "1 row replaced"        "${edit[@]}" $lib_tt $scratch/tt_tail_$target.lib rise 60 tail $factor
    if ((status)); then
        expect 1 "FAIL rise Liberty"  "${read[@]}" tt_025C_0v50 60 $scratch/tt_tail_$target.lib
    else
        expect 0 "edge_reading: 0 problems" "${read[@]}" tt_025C_0v50 60 $scratch/tt_tail_$target.lib
    fi
done

tree=$(copy fall_takes_rise_shape)
expect 0 ""                          patch -p1 -d "$tree" -i "$PWD/tests/faults/fall_takes_rise_shape.patch"
expect 1 "FAIL fall deck"            "${read[@]}" --root $tree tt_025C_0v50 60 $lib_tt

# Inputs that cannot be read
awk '/driver_waveform_name : "eg_edge_rise"/ { found = 1 }
     found && /index_1/ && !done { sub(/30,/, "3O,"); done = 1 } { print }' $lib_tt >$scratch/letter.lib
expect 1 "eg_edge_rise index_1: '3O' is not a number" "${read[@]}" tt_025C_0v50 60 $scratch/letter.lib
run=$(edge_copy no_waves)
rm "$run"/*/*/waves.txt
expect 1 "no waveform file"          "${read[@]}" --edges $run tt_025C_0v50 60 $lib_tt
run=$(edge_copy garbled)
sed -i '200s/e-/x-/' "$run"/*/*/waves.txt
expect 1 "waves.txt:200: cannot read" "${read[@]}" --edges $run tt_025C_0v50 60 $lib_tt
run=$(edge_copy no_column)
sed -i '1s/v(/w(/g' "$run"/*/*/waves.txt
expect 1 "has no column v("          "${read[@]}" --edges $run tt_025C_0v50 60 $lib_tt
run=$(edge_copy short)
for waves in "$run"/*/*/waves.txt; do
    head -n 50 "$waves" >"$waves.part" && mv "$waves.part" "$waves"
done
expect 1 "too few for an edge"       "${read[@]}" --edges $run tt_025C_0v50 60 $lib_tt
expect 1 "no population file"        "${read[@]}" --edges $scratch/none tt_025C_0v50 60 $lib_tt
grep -v '^chosen' "$shapes" >$scratch/unchosen.txt
expect 1 "has no chosen line of tt_025C_0v50 rise at 60 ns" \
    "${read[@]}" --shapes $scratch/unchosen.txt tt_025C_0v50 60 $lib_tt

sed 's/eg_edge_rise/eg_edge_up/g' $lib_tt >$scratch/no_waveform.lib
expect 1 "holds 0 normalized_driver_waveform groups eg_edge_rise" \
    "${read[@]}" tt_025C_0v50 60 $scratch/no_waveform.lib
sed '/normalized_driver_waveform/,/}/s/index_1 ("15, 30, 60, /index_1 ("15, 30, 65, /' $lib_tt >$scratch/no_row.lib
expect 1 "eg_edge_rise has no row at 60 ns" "${read[@]}" tt_025C_0v50 60 $scratch/no_row.lib
expect 1 "cannot read Liberty file"  "${read[@]}" tt_025C_0v50 60 $scratch/none.lib
expect 1 "45 ns is not a table slew" "${read[@]}" tt_025C_0v50 45 $lib_tt
expect 1 "not a corner"              "${read[@]}" nokit_025C_0v50 60 $lib_tt
expect 1 "usage"                     "${read[@]}" tt_025C_0v50 60
expect 1 "usage"                     tclsh tests/edge_reading.tcl tt_025C_0v50 60 $lib_tt --edges

summary test_edge
