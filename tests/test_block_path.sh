#!/usr/bin/env bash
# ------------------------------------------------------------------------
# test_block_path.sh   eg_arith8 paths, ngspice against OpenSTA
# ------------------------------------------------------------------------

set -u
cd "$(dirname "$0")/.."
source tests/expect.sh
cases=tests/cases/block_path
check=(tclsh tests/block_path.tcl)
scratch=build/tests/block_path
pending=signoff/pending
tt=tt_025C_0v50
ss=ss_n40C_0v50
library=eg_nearvt_carrycells
synthesis=build/block/eg_arith8.v
routed=build/block/eg_arith8_routed.v
routed_spef=build/block/eg_arith8.spef
case_spef=$cases/eg_arith8.spef.txt
start=$SECONDS
rm -rf "$scratch"
mkdir -p "$scratch"

[[ -s build/extracted/eg_fa_1.spice && -s build/extracted/eg_maj3_1.spice && -s build/extracted/eg_nand3_1.spice ]] \
    || { echo "test_block_path: no extracted netlists under build/extracted (make extract)"; exit 1; }
[[ -s $synthesis ]] \
    || { echo "test_block_path: no synthesis netlist $synthesis (yosys -q -l build/block/synth.log block/synth.ys)"; exit 1; }

# ------------------------------------------------------------------------
# Case parasitics
# ------------------------------------------------------------------------

# The adder nets of the cases folder, and made-up nets along the joined
# path as it is traced in the synthesis netlist, whose names are Yosys's.
# Every pin hangs on a resistor from the net's node, because OpenSTA
# leaves out the pin capacitance of a pin that no resistor reaches.
"${check[@]}" trace joined $synthesis >$scratch/joined_trace.txt 2>&1 \
    || { cat $scratch/joined_trace.txt; echo "test_block_path: the joined path of $synthesis cannot be traced"; exit 1; }
awk '
    $1 == "stage" {
        count = split($5, pins, "+")
        for (k = 1; k <= count; k++) {
            conn[$6] = conn[$6] sprintf("*I %s:%s I *D %s\n", $3, pins[k], $4)
            loads[$6] = loads[$6] " " $3 ":" pins[k]
        }
        conn[$8] = conn[$8] sprintf("*I %s:%s O *D %s\n", $3, $7, $4)
        driver[$8] = $3 ":" $7
        if (!($6 in seen)) { order[++nets] = $6; seen[$6] = 1; driver[$6] = $6 }
        if (!($8 in seen)) { order[++nets] = $8; seen[$8] = 1 }
    }
    END {
        for (k = 1; k <= nets; k++) {
            net = order[k]
            if (k == 1) conn[net] = sprintf("*P %s I\n", net) conn[net]
            if (k == nets) { conn[net] = conn[net] sprintf("*P %s O\n", net); loads[net] = loads[net] " " net }
            farads = 2.2 + 0.45 * k
            printf "\n*D_NET %s %.4f\n\n*CONN\n%s\n*CAP\n1 %s:1 %.4f\n\n*RES\n1 %s %s:1 15.6000\n", \
                net, farads, conn[net], net, farads, driver[net], net
            count = split(loads[net], ends, " ")
            for (e = 1; e <= count; e++)
                printf "%d %s:1 %s 2.5000\n", e + 1, net, ends[e]
            printf "*END\n"
        }
    }' $scratch/joined_trace.txt | cat $case_spef - >$scratch/case.spef

# Names along the joined path: stage K's instance, input and side net
stage_field() {
    awk -v index_="$1" -v field="$2" '$1 == "stage" && $2 == index_ { print $field }' $scratch/joined_trace.txt
}
joined3=$(stage_field 3 3)
joined4=$(stage_field 4 3)
joined3_in=$(stage_field 3 6)
joined3_side=$(stage_field 3 10 | cut -d: -f2)
joined4_side=$(stage_field 4 10 | cut -d: -f2)
joined4_out=$(stage_field 4 8)
[[ -n $joined3 && -n $joined4 && -n $joined3_side && -n $joined4_side && -n $joined4_out ]] \
    || { cat $scratch/joined_trace.txt; echo "test_block_path: the joined path has no stages 3 and 4 with side inputs"; exit 1; }

# ------------------------------------------------------------------------
# Routed block at both corners
# ------------------------------------------------------------------------

# Without the routed parasitics the block is not judged, which fails, and
# the cases below take the case parasitics instead.
if [[ -s $routed_spef ]]; then
    netlist=$synthesis
    [[ -s $routed ]] && netlist=$routed
    spef=$routed_spef
else
    failed=$((failed + 1))
    echo "FAIL no routed parasitics $routed_spef, so the paths of the routed block are not judged"
    netlist=$synthesis
    spef=$scratch/case.spef
fi

"${check[@]}" run $netlist $spef $scratch/block lib/${library}__$tt.lib lib/${library}__$ss.lib \
    >$scratch/block.txt 2>&1
cat $scratch/block.txt

# judge_block NAME: a path beyond 25 % needs the row miss:block_NAME_path
# with a reason, and a row whose path now passes must go
judge_block() {
    local name=$1 miss=miss:block_$1_path summary beyond listed
    summary=$(grep -E "^block_path: $name path of .* edges beyond" $scratch/block.txt)
    listed=$(awk -v key=$miss '$1 == key && NF > 1' $pending)
    beyond=$(sed -E 's/.*, ([0-9]+) of [0-9]+ edges beyond.*/\1/' <<<"$summary")
    if [[ -z $summary ]]; then
        failed=$((failed + 1))
        echo "FAIL the $name path could not be judged"
    elif [[ $spef != "$routed_spef" ]]; then
        passed=$((passed + 1))
    elif ((beyond > 0)) && [[ -n $listed ]]; then
        passed=$((passed + 1))
        echo "listed miss $miss"
    elif ((beyond > 0)); then
        failed=$((failed + 1))
        echo "FAIL the $name path is beyond 25 %, and $pending does not list $miss with a reason"
    elif [[ -n $listed ]]; then
        failed=$((failed + 1))
        echo "FAIL the $name path passes, but $pending lists $miss; remove the row"
    else
        passed=$((passed + 1))
    fi
    if grep -q "^$miss\$" $pending; then
        failed=$((failed + 1))
        echo "FAIL $pending row $miss gives no reason"
    fi
}

judge_block carry
judge_block joined
expect 0 "^$tt  *joined rise  *[^ ]*  *eg_nand3_1 A+B " cat $scratch/block.txt

results=$scratch/block/carry/$tt/results.txt
report=$scratch/block/carry/$tt/sta.txt
joined_results=$scratch/block/joined/$tt/results.txt
joined_report=$scratch/block/joined/$tt/sta.txt
[[ -s $results && -s $report && -s $joined_results && -s $joined_report ]] \
    || { echo "test_block_path: the run left no results to test the comparison on"; exit 1; }

# ------------------------------------------------------------------------
# Comparison at the bound and the worst edge
# ------------------------------------------------------------------------

# with_errors RISE FALL OUT [RESULTS REPORT]: the results with each ngspice
# path delay set so that OpenSTA's lies RISE and FALL away, as ratios of
# OpenSTA to ngspice
with_errors() {
    awk -v rise="$1" -v fall="$2" '
        FNR == NR { if (/data arrival time/) timed[++count] = $1; next }
        $1 == "path" { $4 = sprintf("%.6f", $2 == "rise" ? timed[1] / rise : timed[2] / fall) }
        { print }' "${5:-$report}" "${4:-$results}" >"$3"
}

for case in "1.2499 0" "1.2501 1" "0.7501 0" "0.7499 1"; do
    read -r ratio status <<<"$case"
    with_errors "$ratio" 1 $scratch/bound_$ratio.txt
    with_errors 1 "$ratio" $scratch/joined_bound_$ratio.txt $joined_results $joined_report
    if ((status)); then
        expect 1 "$tt rise sta .* beyond 25" "${check[@]}" compare $scratch/bound_$ratio.txt $report
        expect 1 "joined $tt fall sta .* beyond 25" \
            "${check[@]}" compare $scratch/joined_bound_$ratio.txt $joined_report
    else
        expect 0 "worst edge rise at [+-]2[45]\.[0-9]* %, 0 of 2 edges beyond" \
            "${check[@]}" compare $scratch/bound_$ratio.txt $report
        expect 0 "joined path at $tt, worst edge fall at [+-]2[45]\.[0-9]* %, 0 of 2 edges beyond" \
            "${check[@]}" compare $scratch/joined_bound_$ratio.txt $joined_report
    fi
done

# Unequal errors in both orders, inside and beyond the bound
with_errors 1.20 0.90 $scratch/rise_worse.txt
with_errors 0.90 1.20 $scratch/fall_worse.txt
with_errors 1.30 0.60 $scratch/both_fall_worse.txt
with_errors 0.60 1.30 $scratch/both_rise_worse.txt
expect 0 "worst edge rise at +20.00 %, 0 of 2"  "${check[@]}" compare $scratch/rise_worse.txt $report
expect 0 "worst edge fall at +20.00 %, 0 of 2"  "${check[@]}" compare $scratch/fall_worse.txt $report
expect 1 "worst edge fall at -40.00 %, 2 of 2"  "${check[@]}" compare $scratch/both_fall_worse.txt $report
expect 1 "worst edge rise at -40.00 %, 2 of 2"  "${check[@]}" compare $scratch/both_rise_worse.txt $report
expect 1 "$tt fall sta .* -40.0 %  beyond"      "${check[@]}" compare $scratch/both_fall_worse.txt $report

# ------------------------------------------------------------------------
# Inputs that are missing, garbled or incomplete
# ------------------------------------------------------------------------

liberty=lib/${library}__$tt.lib
mkdir -p $scratch/extracted_none

# simulate_fails TEXT PATH NETLIST SPEF: refused before any ngspice run
simulate_fails() {
    expect 1 "$1" "${check[@]}" simulate "$2" "$3" "$4" $tt $scratch/refused
}

# sta_fails TEXT PATH NETLIST SPEF: refused before or by OpenSTA
sta_fails() {
    expect 1 "$1" "${check[@]}" sta "$2" "$3" "$4" $liberty $tt $scratch/refused/sta.txt
}

# SPEF copies: one net gone, garbled lines, cut short, another design and
# a net whose capacitance would stretch the run past its step count
awk '/^\*D_NET \*5 / { skip = 1 } !skip { print } /^\*END/ { skip = 0 }' $case_spef >$scratch/no_net.spef
awk -v net="$joined4_out" '$1 == "*D_NET" && $2 == net { skip = 1 } !skip { print } /^\*END/ { skip = 0 }' \
    $scratch/case.spef >$scratch/no_joined_net.spef
awk -v net="$joined4_out" '$1 == "*D_NET" { inside = ($2 == net) } inside && /^\*RES/ { skip = 1 }
    /^\*END/ { skip = 0 } !skip { print }' $scratch/case.spef >$scratch/no_resistor.spef
sed 's/^3 \*5:1 3.6720$/3 *5:1 3.67x0/' $case_spef >$scratch/garbled_cap.spef
sed 's/^\*D_NET \*5 4.0800$/*D_NET *5 4.08 pF/' $case_spef >$scratch/garbled_net.spef
sed 's/^\*C_UNIT 1 FF$/*C_UNIT 1 FARAD/' $case_spef >$scratch/garbled_unit.spef
head -n 160 $case_spef >$scratch/cut.spef
sed 's/^\*DESIGN "eg_arith8"$/*DESIGN "eg_other"/' $case_spef >$scratch/other_design.spef
sed 's/^\*D_NET \*5 4.0800$/*D_NET *5 40800/' $case_spef >$scratch/huge_net.spef

simulate_fails "cannot read SPEF $scratch/none.spef"               carry $synthesis $scratch/none.spef
sta_fails      "cannot read SPEF $scratch/none.spef"               carry $synthesis $scratch/none.spef
simulate_fails "no_net.spef has no .D_NET for net u_add.carry.4."  carry $synthesis $scratch/no_net.spef
sta_fails      "no_net.spef has no .D_NET for net u_add.carry.4."  carry $synthesis $scratch/no_net.spef
simulate_fails "has no .D_NET for net $joined4_out\$"              joined $synthesis $scratch/no_joined_net.spef
sta_fails      "has no .D_NET for net $joined4_out\$"              joined $synthesis $scratch/no_joined_net.spef
simulate_fails "no_resistor.spef:[0-9]*: no resistor of net $joined4_out joins" joined $synthesis $scratch/no_resistor.spef
simulate_fails "garbled_cap.spef:[0-9]*: cannot read '3 \*5:1 3.67x0'" carry $synthesis $scratch/garbled_cap.spef
simulate_fails "garbled_net.spef:[0-9]*: cannot read"              carry $synthesis $scratch/garbled_net.spef
simulate_fails "garbled_unit.spef:[0-9]*: cannot read"             carry $synthesis $scratch/garbled_unit.spef
simulate_fails "cut.spef is truncated"                             carry $synthesis $scratch/cut.spef
simulate_fails "is of design eg_other"                             carry $synthesis $scratch/other_design.spef
simulate_fails "steps, more than"                                  carry $synthesis $scratch/huge_net.spef

# Netlist copies: missing, garbled, a side input left free, a kit cell, a
# constant, and the forms that OpenROAD writes (escaped scalar nets, no
# assign, supply ports, a tap cell), which must time as the synthesis
# netlist does
sed 's/^  eg_fa_1 \\u_add.bit\[3\].u_slice.u_fa  ($/  eg_fa_1 \\u_add.bit[3].u_slice.u_fa  (( @/' $synthesis >$scratch/garbled.v
sed '/u_add.bit\[7\].u_slice.u_maj3/,/);/ s/\.B(add_b\[7\])/.B(inc_a[0])/' $synthesis >$scratch/free.v
sed 's/^  eg_inv_1 _44_ ($/  sky130_fd_sc_hd__inv_1 _44_ (/' $synthesis >$scratch/kit_cell.v
sed "/u_add.bit\[7\].u_slice.u_maj3/,/);/ s/\.B(add_b\[7\])/.B(1'b0)/" $synthesis >$scratch/constant.v
sed -e 's/, enc_valid);$/, enc_valid, VGND, VPWR);\n  inout VGND;\n  inout VPWR;/' \
    -e 's/^  wire \[8:0\] \\u_add\.carry ;$/  wire \\u_add.carry[1] , \\u_add.carry[2] , \\u_add.carry[3] , \\u_add.carry[4] ,\n    \\u_add.carry[5] , \\u_add.carry[6] , \\u_add.carry[7] ;/' \
    -e 's/\\u_add\.carry \[\([0-9]\)\]/\\u_add.carry[\1] /g' \
    -e '/^  assign .*u_add/d' \
    -e 's/^endmodule$/  sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_0_0 ();\nendmodule/' \
    $synthesis >$scratch/routed_form.v

simulate_fails "cannot read netlist $scratch/none.v"               carry $scratch/none.v $case_spef
sta_fails      "cannot read netlist $scratch/none.v"               carry $scratch/none.v $case_spef
simulate_fails "garbled.v:[0-9]*: cannot read '@'"                 carry $scratch/garbled.v $case_spef
simulate_fails "u_maj3 has 2 inputs that are not held"            carry $scratch/free.v $case_spef
simulate_fails "sky130_fd_sc_hd__inv_1 is not in cells/library.tcl" carry $scratch/kit_cell.v $case_spef

# A constant holds its pin, and OpenSTA's warning that the SPEF still
# puts the pin on add_b[7] fails the run
sta_fails      "Warning .*u_maj3 not connected to net add_b.7."  carry $scratch/constant.v $case_spef
expect 0 "OpenSTA report" "${check[@]}" sta carry $synthesis $case_spef $liberty $tt $scratch/synthesis_form.txt
expect 0 "OpenSTA report" "${check[@]}" sta carry $scratch/routed_form.v $case_spef $liberty $tt $scratch/routed_form.txt
expect 0 "^$" diff <(grep "arrival" $scratch/synthesis_form.txt) <(grep "arrival" $scratch/routed_form.txt)
expect 0 "OpenSTA report" "${check[@]}" sta joined $synthesis $scratch/case.spef $liberty $tt $scratch/synthesis_joined.txt
expect 0 "OpenSTA report" "${check[@]}" sta joined $scratch/routed_form.v $scratch/case.spef $liberty $tt $scratch/routed_joined.txt
expect 0 "^$" diff <(grep "arrival" $scratch/synthesis_joined.txt) <(grep "arrival" $scratch/routed_joined.txt)

# Liberty, models and cell netlists
expect 1 "cannot read Liberty file"  "${check[@]}" sta carry $synthesis $case_spef $scratch/none.lib $tt $scratch/refused/sta.txt
expect 1 "cannot read Liberty file"  "${check[@]}" run $synthesis $case_spef $scratch/refused $scratch/none.lib
expect 1 "has no extracted netlist"  "${check[@]}" simulate carry $synthesis $case_spef $tt $scratch/refused $scratch/extracted_none
expect 1 "ngspice failed: Error: Could not find library file" \
    env PDK_ROOT=$scratch/nokit "${check[@]}" simulate carry $synthesis $case_spef $tt $scratch/no_models
expect 1 "no path 'sum', the paths are carry and joined" "${check[@]}" trace sum $synthesis
expect 1 "usage"                     "${check[@]}" trace joined

# ------------------------------------------------------------------------
# Structural carry path
# ------------------------------------------------------------------------

# The carry path of the case parasitics as a netlist and wire file that
# tests/path_check.tcl traces and times. A missing SPEF writes neither.
expect 0 "wrote the carry path of $synthesis, 9 cells and 17 nets" \
    "${check[@]}" extract carry $synthesis $case_spef $scratch/extract
expect 0 "^// carry.v, written by tests/block_path.tcl extract carry from the block eg_arith8" \
    head -n 1 $scratch/extract/carry.v
expect 0 "^wire u_add_carry_4 4.08$" cat $scratch/extract/carry.caps
expect 0 "OpenSTA report" tclsh tests/path_check.tcl sta $scratch/extract/carry.v $liberty $tt $scratch/extract/sta.txt
expect 0 "u_add_bit_7_u_slice_u_maj3/X" cat $scratch/extract/sta.txt
expect 1 "cannot read SPEF $scratch/none.spef" \
    "${check[@]}" extract carry $synthesis $scratch/none.spef $scratch/extract_none
expect 1 "No such file" ls $scratch/extract_none
expect 1 "the joined path has joined stages" \
    "${check[@]}" extract joined $synthesis $scratch/case.spef $scratch/extract_joined
expect 1 "usage" "${check[@]}" extract carry $synthesis $case_spef

# ------------------------------------------------------------------------
# Joined stages
# ------------------------------------------------------------------------

# edit_instance NAME OLD NEW NETLIST OUT: the statement that holds NAME,
# with the text OLD replaced by NEW
edit_instance() {
    awk -v name="$1" -v old="$2" -v new="$3" '
        BEGIN { RS = ";" }
        NR > 1 { printf ";" }
        index($0, name) && (at = index($0, old)) {
            $0 = substr($0, 1, at - 1) new substr($0, at + length(old))
        }
        { printf "%s", $0 }' "$4" >"$5"
}

# The request that stage 4's side input inverts
request=$(awk -v driver=".Y($joined4_side)" 'BEGIN { RS = ";" }
    index($0, driver) && match($0, /\.A\([^)]*\)/) { print substr($0, RSTART + 3, RLENGTH - 4) }' $synthesis)

# Stage 3 with B on its side net is a single-pin stage, stage 4 with the
# request behind its side input no longer held is not traced, and stage
# 4 with its side input on that request, held at 0, does not follow
edit_instance " $joined3 (" ".B($joined3_in)" ".B($joined3_side)" $synthesis $scratch/single_pin.v
edit_instance ".Y($joined4_side)" ".A($request)" ".A(inc_a[1])" $synthesis $scratch/side_free.v
edit_instance " $joined4 (" ".C($joined4_side)" ".C($request)" $synthesis $scratch/side_low.v

expect 0 "stage 3 .* eg_nand3_1 A+B  *$joined3_in " cat $scratch/joined_trace.txt
expect 0 "6 stages, 6 joined" cat $scratch/joined_trace.txt
expect 0 "stage 3 .* eg_nand3_1 A  *$joined3_in .* B:$joined3_side:1 C:" \
    "${check[@]}" trace joined $scratch/single_pin.v
expect 0 "6 stages, 5 joined" "${check[@]}" trace joined $scratch/single_pin.v
expect 1 "$joined4 has 2 inputs that are not held (A+B on [^,]*, C on $joined4_side), not one" \
    "${check[@]}" trace joined $scratch/side_free.v
simulate_fails "$joined4 has 2 inputs that are not held" joined $scratch/side_free.v $scratch/case.spef
sta_fails      "$joined4 has 2 inputs that are not held" joined $scratch/side_free.v $scratch/case.spef
expect 1 "$joined4/Y does not follow A+B with the held inputs" \
    "${check[@]}" trace joined $scratch/side_low.v

# Every stage with B on its side net leaves the joined path no joined
# stage, which fails it
cp $synthesis $scratch/no_joined.v
while read -r word index name cell pins input output net sense side; do
    [[ $word == stage ]] || continue
    edit_instance " $name (" ".B($input)" ".B($(cut -d: -f2 <<<"$side"))" \
        $scratch/no_joined.v $scratch/no_joined_next.v
    mv $scratch/no_joined_next.v $scratch/no_joined.v
done <$scratch/joined_trace.txt
expect 1 "passes 0 joined stages, fewer than 1" "${check[@]}" trace joined $scratch/no_joined.v
sta_fails "passes 0 joined stages, fewer than 1" joined $scratch/no_joined.v $scratch/case.spef

# A path that cannot be traced leaves the other path judged, and the run
# fails as one that cannot judge
"${check[@]}" run $scratch/side_free.v $scratch/case.spef $scratch/one_broken $liberty \
    >$scratch/one_broken.txt 2>&1
expect 0 "^2$" echo $?
expect 0 "^block_path: the joined path cannot be judged" cat $scratch/one_broken.txt
expect 0 "^block_path: carry path of .* at $tt, [0-9] of 2 edges beyond" cat $scratch/one_broken.txt

# OpenSTA times a joined stage through either joined pin, never another
sed -E "s#( $joined3/)A #\1@ #; s#( $joined3/)B #\1A #; s#( $joined3/)@ #\1B #" $joined_report >$scratch/other_pin.txt
sed -E "s#( $joined3/)[AB] #\1C #" $joined_report >$scratch/side_pin.txt
with_errors 1 1 $scratch/joined_equal.txt $joined_results $joined_report
expect 1 "differ" diff -q $joined_report $scratch/other_pin.txt
expect 0 "joined path at $tt, worst edge rise at +0.00 %" \
    "${check[@]}" compare $scratch/joined_equal.txt $scratch/other_pin.txt
expect 1 "the pin of $joined3 is C in OpenSTA and A+B in ngspice" \
    "${check[@]}" compare $joined_results $scratch/side_pin.txt

# ------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------

head -n 30 $report >$scratch/truncated.txt
awk '/u_fa\/COUT/ && !done { $4 = "2O5.1"; done = 1 } { print }' $report >$scratch/letter.txt
sed '0,/bit\[3\].u_slice.u_fa\/COUT/ s/bit\[3\].u_slice.u_fa\/COUT/bit[4].u_slice.u_fa\/COUT/' $report >$scratch/other_stage.txt
sed '0,/Path Type: max/ s/Path Type: max/Path Type: min/' $report >$scratch/min.txt
awk '/bit\[1\].u_slice.u_fa\/COUT/ && !seen { flip = 1; seen = 1 }
     flip { gsub(/ \^ /, " @ "); gsub(/ v /, " ^ "); gsub(/ @ /, " v ") }
     flip && /add_co \(out\)/ { flip = 0 }
     { print }' $report >$scratch/edges.txt
expect 1 "is truncated"                    "${check[@]}" compare $results $scratch/truncated.txt
expect 1 "'2O5.1' is not a number"         "${check[@]}" compare $results $scratch/letter.txt
expect 1 "u_fa/COUT follows .*bit.3.*CIN"  "${check[@]}" compare $results $scratch/other_stage.txt
expect 1 "cannot read 'Path Type: min'"    "${check[@]}" compare $results $scratch/min.txt
expect 1 "on a rise of add_ci, the edge is fall in OpenSTA and rise in ngspice" \
    "${check[@]}" compare $results $scratch/edges.txt
expect 1 "not one of corner $tt"           "${check[@]}" compare $results $scratch/block/carry/$ss/sta.txt
expect 1 "cannot read OpenSTA report"      "${check[@]}" compare $results $scratch/none.txt

# The same on the joined path, and a report of the other path
head -n 30 $joined_report >$scratch/joined_truncated.txt
awk -v driver="$joined3/Y " 'index($0, driver) && !done { $4 = "2O5.1"; done = 1 } { print }' \
    $joined_report >$scratch/joined_letter.txt
awk -v from="$joined3/Y " -v to="$joined4/Y " '
    index($0, from) && !done { at = index($0, from); $0 = substr($0, 1, at - 1) to substr($0, at + length(from)); done = 1 }
    { print }' $joined_report >$scratch/joined_other_stage.txt
awk -v driver="$joined3/Y " 'index($0, driver) && !seen { flip = 1; seen = 1 }
     flip { gsub(/ \^ /, " @ "); gsub(/ v /, " ^ "); gsub(/ @ /, " v ") }
     flip && /enc_idx\[0\] \(out\)/ { flip = 0 }
     { print }' $joined_report >$scratch/joined_edges.txt
expect 1 "is truncated"                    "${check[@]}" compare $joined_results $scratch/joined_truncated.txt
expect 1 "'2O5.1' is not a number"         "${check[@]}" compare $joined_results $scratch/joined_letter.txt
expect 1 "$joined4/Y follows $joined3/"    "${check[@]}" compare $joined_results $scratch/joined_other_stage.txt
expect 1 "on a rise of enc_req.1., the edge is rise in OpenSTA and fall in ngspice" \
    "${check[@]}" compare $joined_results $scratch/joined_edges.txt
expect 1 "not one of corner $tt"           "${check[@]}" compare $joined_results $scratch/block/joined/$ss/sta.txt
expect 1 "cannot read 'Startpoint: add_ci (input port)'" "${check[@]}" compare $joined_results $report

# ------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------

grep -v '^path fall ' $results >$scratch/no_fall.txt
sed '0,/^stage .*bit.3.*/{/^stage .*bit.3.*/d}' $results >$scratch/stage_gone.txt
sed 's/^path rise rise \([0-9.]*\) /path rise rise \1x /' $results >$scratch/garbled_results.txt
sed '0,/^stage / s/^stage /stages /' $results >$scratch/unknown_line.txt
awk -v name="$joined3" '$1 == "stage" && $2 == name && !done { done = 1; next } { print }' \
    $joined_results >$scratch/joined_stage_gone.txt
sed 's/^name joined$/name sum/' $joined_results >$scratch/unknown_path.txt
grep -v '^name ' $joined_results >$scratch/no_name.txt
expect 1 "has no path from a fall"         "${check[@]}" compare $scratch/no_fall.txt $report
expect 1 "OpenSTA times 8 stages and ngspice 7" "${check[@]}" compare $scratch/stage_gone.txt $report
expect 1 "OpenSTA times 6 stages and ngspice 5" "${check[@]}" compare $scratch/joined_stage_gone.txt $joined_report
expect 1 "is not a number"                 "${check[@]}" compare $scratch/garbled_results.txt $report
expect 1 "unknown line"                    "${check[@]}" compare $scratch/unknown_line.txt $report
expect 1 "no path 'sum'"                   "${check[@]}" compare $scratch/unknown_path.txt $joined_report
expect 1 "has no 'name' line"              "${check[@]}" compare $scratch/no_name.txt $joined_report
expect 1 "cannot read ngspice results"     "${check[@]}" compare $scratch/none.txt $report
expect 1 "usage"                           "${check[@]}" compare $results

echo "test_block_path: $((SECONDS - start)) s"
summary test_block_path
