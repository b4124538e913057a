#!/usr/bin/env bash
# ------------------------------------------------------------------------
# test_datasheet.sh   cases of the datasheet generator
# ------------------------------------------------------------------------

set -u
cd "$(dirname "$0")/.."
source tests/expect.sh
cases=tests/cases/datasheet
scratch=build/tests/datasheet
library=eg_nearvt_carrycells
tt=lib/${library}__tt_025C_0v50.lib
ss=lib/${library}__ss_n40C_0v50.lib
figures=$cases/figures.txt
spread=$cases/spread.txt
cells=(eg_inv_1 eg_nand3_1 eg_a21oi_1 eg_maj3_1 eg_ha_1 eg_fa_1)
edit=(tclsh tests/cases/hand_inv/edit_liberty.tcl)
rm -rf "$scratch"
mkdir -p "$scratch"

# generate FOLDER TT SS FIGURES SPREAD CELL...
generate() {
    local folder=$1 tt_lib=$2 ss_lib=$3 figures_file=$4 spread_file=$5
    shift 5
    tclsh char/datasheet.tcl --out "$folder" --lib "$tt_lib" --lib "$ss_lib" \
        --comparison "$figures_file" --paths "$spread_file" "$@"
}

# copy NAME: a generator tree of its own, with the drawn cells' views
copy() {
    local tree=$scratch/$1
    mkdir -p "$tree/cells"
    cp -r char "$tree/"
    cp cells/library.tcl "$tree/cells/"
    for cell in "${cells[@]}"; do
        mkdir -p "$tree/cells/$cell"
        cp cells/$cell/$cell.cdl cells/$cell/$cell.lef "$tree/cells/$cell/"
    done
    echo "$tree"
}

# line_of FILE PATTERN: number of the one line that matches
line_of() {
    grep -n -- "$2" "$1" | cut -d: -f1
}

# leakage_row PAGE VECTOR TABLE: the row of VECTOR in the TABLE-th leakage
# table of the page (1 for tt_025C_0v50, 2 for ss_n40C_0v50)
leakage_row() {
    awk -v vector="$2" -v table="$3" '
        /^6\. Leakage/ { inside = 1 }
        /^7\. / { inside = 0 }
        inside && $1 == vector && ++seen == table { print; exit }' "$1"
}

# delay_entry PAGE ARC EDGE TABLE COLUMN: a load column (from 0) of the
# ARC and EDGE row in the TABLE-th delay table of the page
delay_entry() {
    awk -v arc="$2" -v edge="$3" -v table="$4" -v column="$5" '
        /^4\. Delay/ { inside = 1 }
        /^5\. / { inside = 0 }
        inside && index($0, arc "  ") == 1 && $0 ~ ("  " edge "  ") && ++seen == table {
            print $(NF - 4 + column); exit
        }' "$1"
}

# same_figure PAGE LIBERTY: equal within the page's four digits
same_figure() {
    echo "page $1, Liberty $2"
    awk -v page="$1" -v liberty="$2" 'BEGIN {
        difference = page - liberty
        exit !(page != "" && difference * difference <= (5e-4 * liberty) ^ 2)
    }'
}

# ------------------------------------------------------------------------
# Good inputs
# ------------------------------------------------------------------------

good=$scratch/good
expect 0 "datasheet: wrote $good/eg_fa_1.rst and $good/eg_fa_1.svg" \
    generate $good $tt $ss $figures $spread "${cells[@]}"
for cell in "${cells[@]}"; do
    expect 0 "" test -s $good/$cell.rst
    expect 0 "" test -s $good/$cell.svg
done
expect 0 "^12$"                      sh -c "ls $good | wc -l"
expect 0 "^.. eg_ha_1.rst, written by tclsh char/datasheet.tcl through make datasheets; do not edit" \
    head -1 $good/eg_ha_1.rst
expect 0 "^<!-- eg_ha_1.svg, written by tclsh char/datasheet.tcl through make datasheets; do not edit -->" \
    sed -n 2p $good/eg_ha_1.svg
expect 0 ".. image:: eg_ha_1.svg"    cat $good/eg_ha_1.rst
expect 0 "" python3 -c 'import sys, xml.dom.minidom; [xml.dom.minidom.parse(path) for path in sys.argv[1:]]' \
    $good/*.svg

# Same inputs, same bytes
expect 0 "wrote"                     generate $scratch/again $tt $ss $figures $spread "${cells[@]}"
expect 0 ""                          diff -r $good $scratch/again

# Rise and fall ratios above 1.5 print the catalogue's reason
expect 0 "^A to Y, B to Y and C to Y exceed 1.5, for the reason" cat $good/eg_nand3_1.rst
expect 0 "^B1 to Y exceeds 1.5, for the reason" cat $good/eg_a21oi_1.rst
expect 0 "^Every timing group lies within a ratio of 1.5." cat $good/eg_fa_1.rst

# Whole-path spread, and a cell without a line
expect 0 "^ss_n40C_0v50  -1.3 to +4.6 " cat $good/eg_maj3_1.rst
grep -v "^spread ss_n40C_0v50 eg_maj3_1 " $spread >$scratch/no_spread_line.txt
expect 0 "^11$"                      grep -c "^spread " $scratch/no_spread_line.txt
expect 0 "wrote"                     generate $scratch/no_spread_line $tt $ss $figures $scratch/no_spread_line.txt eg_maj3_1
expect 0 "^ss_n40C_0v50  no stage of the whole-path test  0" cat $scratch/no_spread_line/eg_maj3_1.rst

# ------------------------------------------------------------------------
# Figures read back from the Liberty files
# ------------------------------------------------------------------------

# Middle slew, 8.8 fF at tt_025C_0v50 and 8.2 fF at ss_n40C_0v50
page=$good/eg_nand3_1.rst
for corner in 1 2; do
    liberty=$([[ $corner == 1 ]] && echo $tt || echo $ss)
    value=$(tclsh $cases/table_entry.tcl $liberty eg_nand3_1 Y B cell_fall 2 3)
    expect 0 "page" same_figure "$(delay_entry $page "B to Y" fall $corner 3)" "$value"
done

# Least and greatest leakage in both orders; eg_inv_1 leaks 0.114 pW at !A
# and 3.64 pW at A at tt_025C_0v50
page=$good/eg_inv_1.rst
expect 0 "  least$"                  leakage_row $page '!A' 1
expect 0 "  greatest$"               leakage_row $page A 1
expect 0 "  below resolution$"       leakage_row $page '!A' 2
expect 0 "1 lines changed"           "${edit[@]}" $tt $scratch/swapped.lib eg_inv_1 scale_leakage '!A' 100
expect 0 "wrote"                     generate $scratch/swapped $scratch/swapped.lib $ss $figures $spread eg_inv_1
page=$scratch/swapped/eg_inv_1.rst
expect 0 "^!A  *11.39  .*  greatest$" leakage_row $page '!A' 1
expect 0 "  least$"                  leakage_row $page A 1

# A vector below 0.5 fA is marked and not ranked
expect 0 "1 lines changed"           "${edit[@]}" $tt $scratch/below.lib eg_inv_1 scale_leakage A 1e-5
expect 0 "wrote"                     generate $scratch/below $scratch/below.lib $ss $figures $spread eg_inv_1
page=$scratch/below/eg_inv_1.rst
expect 0 "  below resolution$"       leakage_row $page A 1
expect 0 "  least and greatest$"     leakage_row $page '!A' 1

# ------------------------------------------------------------------------
# Inputs that stop the generator
# ------------------------------------------------------------------------

expect 1 "cannot read Liberty file $scratch/none.lib" \
    generate $scratch/no_liberty $scratch/none.lib $ss $figures $spread "${cells[@]}"
expect 0 ""                          test ! -e $scratch/no_liberty/eg_inv_1.rst
expect 1 "cannot read kit comparison $scratch/none.txt" \
    generate $scratch/no_figures $tt $ss $scratch/none.txt $spread "${cells[@]}"
expect 0 ""                          test ! -e $scratch/no_figures/eg_inv_1.rst
expect 1 "cannot read path error spread $scratch/none.txt" \
    generate $scratch/no_spread $tt $ss $figures $scratch/none.txt eg_inv_1
expect 1 "no Liberty file of tt_025C_0v50" \
    tclsh char/datasheet.tcl --out $scratch/one_corner --lib $ss --comparison $figures --paths $spread eg_inv_1
expect 1 "eg_none_1 is not in cells/library.tcl" \
    generate $scratch/unknown $tt $ss $figures $spread eg_none_1
expect 1 "usage"                     tclsh char/datasheet.tcl --out $scratch/usage eg_inv_1

# A garbled FIGURES line names the file and line
sed 's/^\(area eg_nand3_1 own [0-9.]*\) 5$/\1/' $figures >$scratch/short.txt
line=$(line_of $scratch/short.txt "^area eg_nand3_1 own [0-9.]*$")
expect 0 "^1$"                       sh -c "echo $line | wc -w"
expect 1 "$scratch/short.txt:$line: 'area' takes 4 words, not 3" \
    generate $scratch/short $tt $ss $scratch/short.txt $spread "${cells[@]}"
expect 0 ""                          test ! -e $scratch/short/eg_inv_1.rst

sed 's/^\(summary tt_025C_0v50 eg_ha_1 own delay_mean \)\([0-9]\)/\1x\2/' $figures >$scratch/letter.txt
line=$(line_of $scratch/letter.txt "^summary tt_025C_0v50 eg_ha_1 own delay_mean x")
expect 0 "^1$"                       sh -c "echo $line | wc -w"
expect 1 "$scratch/letter.txt:$line: delay_mean 'x[0-9.]*' is not a number" \
    generate $scratch/letter $tt $ss $scratch/letter.txt $spread "${cells[@]}"

sed 's/^spread tt_025C_0v50 eg_ha_1 *-4.3 /&x/' $spread >$scratch/letter_spread.txt
line=$(line_of $scratch/letter_spread.txt "^spread tt_025C_0v50 eg_ha_1 .*-4.3 x")
expect 0 "^1$"                       sh -c "echo $line | wc -w"
expect 1 "$scratch/letter_spread.txt:$line: high error 'x+4.9' is not a number" \
    generate $scratch/letter_spread $tt $ss $figures $scratch/letter_spread.txt "${cells[@]}"

# A cell missing from FIGURES fails alone, and its old page goes
grep -v " eg_maj3_1 " $figures >$scratch/no_maj3.txt
expect 1 ""                          grep -q eg_maj3_1 $scratch/no_maj3.txt
mkdir -p $scratch/no_maj3
cp $good/eg_maj3_1.rst $good/eg_maj3_1.svg $scratch/no_maj3/
expect 1 "datasheet: eg_maj3_1: $scratch/no_maj3.txt has no pair line of eg_maj3_1" \
    generate $scratch/no_maj3 $tt $ss $scratch/no_maj3.txt $spread "${cells[@]}"
expect 0 ""                          test ! -e $scratch/no_maj3/eg_maj3_1.rst
expect 0 ""                          test ! -e $scratch/no_maj3/eg_maj3_1.svg
expect 0 ""                          test -s $scratch/no_maj3/eg_fa_1.rst
expect 0 ""                          cmp $good/eg_fa_1.svg $scratch/no_maj3/eg_fa_1.svg

# A kit other than the catalogue's
sed 's/^pair eg_inv_1 sky130_fd_sc_hd__inv_1$/pair eg_inv_1 nokit/' $figures >$scratch/nokit.txt
expect 0 "^1$"                       grep -c "^pair eg_inv_1 nokit$" $scratch/nokit.txt
expect 1 "pair names nokit for eg_inv_1, but cells/library.tcl names sky130_fd_sc_hd__inv_1" \
    generate $scratch/nokit $tt $ss $scratch/nokit.txt $spread eg_inv_1

# Liberty cells missing or without their groups
sed 's/cell ("eg_inv_1")/cell ("eg_other_1")/' $tt >$scratch/no_inverter.lib
expect 1 "$scratch/no_inverter.lib holds no cell eg_inv_1" \
    generate $scratch/no_inverter $scratch/no_inverter.lib $ss $figures $spread eg_inv_1
sed '0,/when : "A";/s//when : "B";/' $tt >$scratch/no_state.lib
expect 1 "$scratch/no_state.lib: eg_inv_1 has no leakage_power group of 'A'" \
    generate $scratch/no_state $scratch/no_state.lib $ss $figures $spread eg_inv_1
expect 0 ""                          test ! -e $scratch/no_state/eg_inv_1.rst

# A catalogue without eg_nand3_1's ratio reason
tree=$(copy no_reason)
echo "dict unset library::cells eg_nand3_1 ratio" >>$tree/cells/library.tcl
expect 1 "datasheet: eg_nand3_1: A to Y (1.63), B to Y (1.75) and C to Y (1.80) exceed a rise and fall ratio of 1.5 at tt_025C_0v50, and cells/library.tcl gives eg_nand3_1 no ratio reason" \
    tclsh $tree/char/datasheet.tcl --out $scratch/no_reason/out --lib $tt --lib $ss \
        --comparison $figures --paths $spread "${cells[@]}"
expect 0 ""                          test ! -e $scratch/no_reason/out/eg_nand3_1.rst
expect 0 ""                          cmp $good/eg_a21oi_1.rst $scratch/no_reason/out/eg_a21oi_1.rst

summary test_datasheet
