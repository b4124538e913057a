#!/usr/bin/env bash
# ------------------------------------------------------------------------
# test_path.sh   whole paths, ngspice against OpenSTA
# ------------------------------------------------------------------------

set -u
cd "$(dirname "$0")/.."
source tests/expect.sh
cases=tests/cases/path
netlist=$cases/mixed.v
check=(tclsh tests/path_check.tcl)
edit=(tclsh tests/cases/hand_inv/edit_liberty.tcl)
scratch=build/tests/path
pending=signoff/pending
tt=tt_025C_0v50
ss=ss_n40C_0v50
library=eg_nearvt_carrycells
start=$SECONDS
rm -rf "$scratch"
mkdir -p "$scratch"

[[ -s build/extracted/eg_inv_1.spice && -s build/extracted/eg_nand3_1.spice ]] \
    || { echo "test_path: no extracted netlists under build/extracted (make extract)"; exit 1; }

# ------------------------------------------------------------------------
# Built Liberty at both corners
# ------------------------------------------------------------------------

# judge_path NAME: the path of cases NAME.v against lib/*.lib. A stage
# beyond the bound needs a row miss:path_NAME/CORNER/INSTANCE/EDGE with a
# reason, and a row whose stage now passes must go.
judge_path() {
    local name=$1 status key figures listed
    local needed=() stages=()
    "${check[@]}" run $cases/$name.v $scratch/$name lib/${library}__$tt.lib lib/${library}__$ss.lib \
        >$scratch/$name.txt 2>&1
    status=$?
    cat $scratch/$name.txt
    if ((status == 2)); then
        failed=$((failed + 1))
        echo "FAIL path_$name could not be judged against the built Liberty"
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
        echo "FAIL stages beyond 5 % that $pending does not list; rows needed:"
        printf '    %s\n' "${needed[@]}"
    fi
}

judge_path mixed
judge_path fo4

# ------------------------------------------------------------------------
# Faulty Liberty copies, timed against the same ngspice results
# ------------------------------------------------------------------------

# judge LIBERTY CORNER NAME: OpenSTA on LIBERTY, against the mixed path's run
judge() {
    "${check[@]}" sta $netlist "$1" $2 $scratch/$3.txt \
        && "${check[@]}" compare $scratch/mixed/$2/results.txt $scratch/$3.txt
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
# Checks that cannot run or cannot judge
# ------------------------------------------------------------------------

results=$scratch/mixed/$tt/results.txt
report=$scratch/mixed/$tt/sta.txt
mkdir -p $scratch/extracted_none

expect 1 "cannot read Liberty file"  judge $scratch/missing.lib $tt missing
expect 1 "cannot read Liberty file"  "${check[@]}" run $netlist $scratch/missing_run $scratch/missing.lib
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
expect 1 "not one of corner $tt"     "${check[@]}" compare $results $scratch/mixed/$ss/sta.txt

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
