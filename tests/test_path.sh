#!/usr/bin/env bash
# ------------------------------------------------------------------------
# test_path.sh   whole paths, ngspice against OpenSTA
# ------------------------------------------------------------------------

set -u
cd "$(dirname "$0")/.."
source tests/expect.sh
cases=tests/cases/path
netlist=char/paths/mixed.v
paths=(char/paths/mixed.v char/paths/cells.v char/paths/carry.v $cases/holdout.v $cases/fo4.v)
check=(tclsh tests/path_check.tcl)
edit=(tclsh tests/cases/hand_inv/edit_liberty.tcl)
scratch=build/tests/path
pending=signoff/pending
tt=tt_025C_0v50
ss=ss_n40C_0v50
library=eg_nearvt_carrycells
liberties=(lib/${library}__$tt.lib lib/${library}__$ss.lib)
start=$SECONDS
rm -rf "$scratch"
mkdir -p "$scratch"

cells=$(sed -n 's/^ *\(eg_[a-z0-9_]*\) .*/\1/p' "${paths[@]}" | sort -u)
for cell in $cells; do
    [[ -s build/extracted/$cell.spice ]] \
        || { echo "test_path: no extracted netlist build/extracted/$cell.spice (make extract)"; exit 1; }
done

# ------------------------------------------------------------------------
# Built Liberty at both corners
# ------------------------------------------------------------------------

# Every path at both corners, with all ngspice runs in one pool. Each
# path's lines go to its own file.
"${check[@]}" paths $scratch/paths "${paths[@]}" --liberty ${liberties[0]} --liberty ${liberties[1]} \
    >$scratch/paths.txt 2>&1
cat $scratch/paths.txt
awk -v folder=$scratch '
    /^path_check: path [^ ]+ of / { name = $3 }
    /^path_check: [0-9]+ paths at / { name = "" }
    name != "" { print >(folder "/" name ".txt") }' $scratch/paths.txt

# judge_path NETLIST: the path NAME.v against lib/*.lib. A stage beyond
# the bound needs a row miss:path_NAME/CORNER/INSTANCE/EDGE with a reason,
# and a row whose stage now passes must go.
judge_path() {
    local name key figures listed
    local needed=() stages=()
    name=$(basename "$1" .v)
    if [[ ! -s $scratch/$name.txt ]] || grep -q "cannot be judged" $scratch/$name.txt; then
        failed=$((failed + 1))
        echo "FAIL path_$name could not be judged against the built Liberty"
        touch $scratch/$name.txt
    fi

    while read -r corner instance cell pin fanout edge measured timed error slews slew_sta verdict; do
        key=miss:path_$name/$corner/$instance/$edge
        stages+=("$key")
        figures="ngspice $measured ns, OpenSTA $timed ns ($error %)"
        listed=$(awk -v key="$key" '$1 == key && NF > 1' $pending)
        if [[ $verdict == FAIL && -n $listed ]]; then
            passed=$((passed + 1))
            echo "listed miss $key: $figures"
        elif [[ $verdict == FAIL ]]; then
            failed=$((failed + 1))
            needed+=("$key   $figures")
        elif [[ -n $listed ]]; then
            failed=$((failed + 1))
            echo "FAIL $key passes with $figures but is listed in $pending; remove the row"
        else
            passed=$((passed + 1))
        fi
    done < <(grep -E "^($tt|$ss) " $scratch/$name.txt)

    while read -r key reason; do
        if [[ -z $reason ]]; then
            failed=$((failed + 1))
            echo "FAIL $pending row $key gives no reason"
        elif [[ ! " ${stages[*]} " =~ " $key " ]]; then
            failed=$((failed + 1))
            echo "FAIL $pending row $key names no stage of the path"
        fi
    done < <(grep "^miss:path_$name/" $pending)

    if ((${#needed[@]})); then
        echo "FAIL stages of path_$name beyond 5 % that $pending does not list; rows needed:"
        printf '    %s\n' "${needed[@]}"
    fi
}

for path in "${paths[@]}"; do
    judge_path $path
done

# Spread of each cell's stage errors over the five paths. The datasheets
# print the committed copy char/path_errors.txt, which a rebuilt entry
# compares with this one.
spread() {
    echo "# path_errors.txt, written by tests/test_path.sh through make test"
    echo "# spread CORNER CELL LOW HIGH COUNT: OpenSTA against ngspice in %, per stage edge"
    for path in "${paths[@]}"; do
        grep -E "^($tt|$ss) " $scratch/$(basename $path .v).txt
    done | awk '
        { key = $1 " " $3; error = $9 + 0
          if (!(key in count) || error < low[key]) low[key] = error
          if (!(key in count) || error > high[key]) high[key] = error
          count[key]++ }
        END { for (key in count)
                  printf "spread %s %+.1f %+.1f %d\n", key, low[key], high[key], count[key] }' \
        | LC_ALL=C sort -k2,2r -k3,3
}
spread >$scratch/path_errors.txt
expect 0 "^spread $tt eg_inv_1 " cat $scratch/path_errors.txt

# ------------------------------------------------------------------------
# Faulty Liberty copies, timed against the same ngspice results
# ------------------------------------------------------------------------

# judge LIBERTY CORNER NAME: OpenSTA on LIBERTY, against the mixed path's run
judge() {
    "${check[@]}" sta $netlist "$1" $2 $scratch/$3.txt \
        && "${check[@]}" compare $scratch/paths/mixed/$2/results.txt $scratch/$3.txt
}

for corner in $tt $ss; do
    mkdir -p $scratch/scaled $scratch/exchanged
    expect 0 "5 lines changed" "${edit[@]}" lib/${library}__$corner.lib \
        $scratch/scaled/${library}__$corner.lib eg_inv_1 scale cell_fall 0.9
    expect 0 "6 lines changed" "${edit[@]}" lib/${library}__$corner.lib \
        $scratch/exchanged/${library}__$corner.lib eg_nand3_1 exchange "cell_rise (" "cell_fall ("

    # eg_inv_1 falls 10 % early, and eg_nand3_1 takes its other edge's table
    expect 1 "^$corner  *stage1 .* fall .* -[0-9][0-9.]* .* FAIL" \
        judge $scratch/scaled/${library}__$corner.lib $corner scaled_$corner
    expect 1 "^$corner  *stage2 .* fall .* -[0-9][0-9]\.[0-9]* .* FAIL" \
        judge $scratch/exchanged/${library}__$corner.lib $corner exchanged_$corner
    expect 1 "^$corner  *stage5 .* rise .* +[0-9][0-9]\.[0-9]* .* FAIL" \
        judge $scratch/exchanged/${library}__$corner.lib $corner exchanged_$corner
done

# ------------------------------------------------------------------------
# Held ports and wire files
# ------------------------------------------------------------------------

# Port lo holds the side inputs of cells.v at 0, as does a port lo_*.
# Renamed low, it is held at 1 as any other port, and stage8 then has an
# output that no longer follows its path input.
sed 's/\blo\b/low/g' char/paths/cells.v >$scratch/lo_high.v
sed 's/\blo\b/lo_side/g' char/paths/cells.v >$scratch/lo_side.v
expect 0 "OpenSTA report"           "${check[@]}" sta char/paths/cells.v ${liberties[0]} $tt $scratch/lo.txt
expect 0 "set_case_analysis 0 .get_ports lo.$" cat $scratch/lo.tcl
expect 0 "OpenSTA report"           "${check[@]}" sta $scratch/lo_side.v ${liberties[0]} $tt $scratch/lo_side.txt
expect 1 "stage8/Y does not follow B1 with the held inputs" \
    "${check[@]}" sta $scratch/lo_high.v ${liberties[0]} $tt $scratch/lo_high.txt

# wire_case NAME LINE...: the mixed path as NAME.v, with the lines as its
# wire file NAME.caps
mkdir -p $scratch/wires
wire_case() {
    local name=$1
    shift
    cp $netlist $scratch/wires/$name.v
    printf '%s\n' "$@" >$scratch/wires/$name.caps
}

# wire_fails NAME TEXT: both tools refuse NAME.v with TEXT
wire_fails() {
    expect 1 "$2" "${check[@]}" sta $scratch/wires/$1.v ${liberties[0]} $tt $scratch/wires/$1.txt
    expect 1 "$2" "${check[@]}" simulate $scratch/wires/$1.v $tt $scratch/wires/$1
}

wire_case garbled  "# routed" "wire net1 2" "wire net2"
wire_case unknown  "wire net9 2"
wire_case twice    "wire net1 2" "wire net2 1" "wire net1 3"
wire_case negative "wire net1 -1"
wire_case loaded   "wire net5 5"
wire_fails garbled  "garbled.caps:3: cannot read 'wire net2'"
wire_fails unknown  "unknown.caps:1: net9 is not a net of path_mixed"
wire_fails twice    "twice.caps:3: a second capacitance of net1"
wire_fails negative "negative.caps:1: '-1' is not a capacitance"

# A 5 fF wire on net5 slows stage5 by more than 10 % in both tools, and
# they still agree. A path that cannot be traced, in the same run, leaves
# the other judged and the run failed.
"${check[@]}" paths $scratch/wires/run $scratch/wires/loaded.v $scratch/lo_high.v \
    --liberty ${liberties[0]} >$scratch/wires/run.txt 2>&1
expect 0 "^2$" echo $?
expect 0 "^path_check: $scratch/lo_high.v cannot be judged" cat $scratch/wires/run.txt
expect 0 "^Cwire1 net5 0 5e-15$"      cat $scratch/wires/run/loaded/$tt/deck.sp
expect 0 "set_load 0.005 .get_nets net5.$" cat $scratch/wires/run/loaded/$tt/sta.tcl
expect 0 "^2 stage5 edges slower by 10 % in both tools and within the bound$" awk -v corner=$tt '
    $1 != corner || $2 != "stage5" { next }
    FNR == NR { spice[$6] = $7; sta[$6] = $8; next }
    $7 > 1.1 * spice[$6] && $8 > 1.1 * sta[$6] && $NF == "ok" { moved++ }
    END { printf "%d stage5 edges slower by 10 %% in both tools and within the bound\n", moved }' \
    $scratch/mixed.txt $scratch/wires/run.txt

# ------------------------------------------------------------------------
# Checks that cannot run or cannot judge
# ------------------------------------------------------------------------

results=$scratch/paths/mixed/$tt/results.txt
report=$scratch/paths/mixed/$tt/sta.txt
mkdir -p $scratch/extracted_none

expect 1 "cannot read Liberty file"  judge $scratch/missing.lib $tt missing
expect 1 "cannot read Liberty file"  "${check[@]}" run $netlist $scratch/missing_run $scratch/missing.lib
expect 1 "two paths are named mixed" "${check[@]}" paths $scratch/twins $netlist ./$netlist \
    --liberty ${liberties[0]}
expect 1 "usage"                     "${check[@]}" paths $scratch/no_liberty $netlist
expect 1 "has no extracted netlist"  "${check[@]}" simulate $netlist $tt $scratch/no_netlist $scratch/extracted_none
expect 1 "ngspice failed: Error: Could not find library file" \
    env PDK_ROOT=$scratch/nokit "${check[@]}" simulate $netlist $tt $scratch/no_models
sed 's/^\( *\)eg_nand3_1 stage4/\1eg_nand2_1 stage4/' $netlist >$scratch/unknown_cell.v
expect 1 "eg_nand2_1 is not in cells/library.tcl" \
    "${check[@]}" simulate $scratch/unknown_cell.v $tt $scratch/unknown_cell

# Reports
head -n 30 $report >$scratch/truncated.txt
awk '/stage1\/Y/ && !done { sub(/[0-9]\./, "O.", $4); done = 1 } { print }' $report >$scratch/letter.txt
awk '/stage2\/Y/ && !seen { flip = 1; seen = 1 }
     flip { gsub(/ \^ /, " @ "); gsub(/ v /, " ^ "); gsub(/ @ /, " v ") }
     flip && /out \(out\)/ { flip = 0 }
     { print }' $report >$scratch/edges.txt
expect 1 "cannot read '.*66.9519142.4601"  "${check[@]}" compare $results $cases/garbled_sta.txt
expect 1 "is truncated"              "${check[@]}" compare $results $scratch/truncated.txt
expect 1 "is not a number"           "${check[@]}" compare $results $scratch/letter.txt
expect 1 "stage2: OpenSTA gives a fall on a rise of in, ngspice a rise" \
    "${check[@]}" compare $results $scratch/edges.txt
expect 1 "not one of corner $tt"     "${check[@]}" compare $results $scratch/paths/mixed/$ss/sta.txt

# ngspice delays equal to OpenSTA's but for stage1's fall, which puts
# OpenSTA just inside and just past 5 % on either side
for case in "1.0499 0" "1.0501 1" "0.9501 0" "0.9499 1"; do
    read -r ratio status <<<"$case"
    awk -v corner=$tt -v ratio="$ratio" '
        FNR == NR { if ($1 == corner) timed[$2 "/" $6] = $8; next }
        $1 == "stage" { key = $2 "/" $8
                        $9 = sprintf("%.6f", key == "stage1/fall" ? timed[key] / ratio : timed[key]) }
        { print }' $scratch/mixed.txt $results >$scratch/bound_$ratio.txt
    if ((status)); then
        expect 1 "stage1 .* fall .* FAIL"  "${check[@]}" compare $scratch/bound_$ratio.txt $report
    else
        expect 0 "at $tt, 12 stage edges, 0 beyond" "${check[@]}" compare $scratch/bound_$ratio.txt $report
    fi
done

# Results
grep -v '^stage stage3 .* rise fall ' $results >$scratch/stage_gone.txt
sed '/^stage stage6 .* rise rise /{p;s/stage6/stage7/}' $results >$scratch/stage_extra.txt
expect 1 "stage3 fall of OpenSTA's path .* is missing from the ngspice results" \
    "${check[@]}" compare $scratch/stage_gone.txt $report
expect 1 "stage7 rise of the ngspice results is missing" \
    "${check[@]}" compare $scratch/stage_extra.txt $report
expect 1 "usage"                     "${check[@]}" compare $results

echo "test_path: $((SECONDS - start)) s"
summary test_path
