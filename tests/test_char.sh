#!/usr/bin/env bash
# ------------------------------------------------------------------------
# test_char.sh   cases of the characteriser, Liberty and Verilog writers
# ------------------------------------------------------------------------

set -u
cd "$(dirname "$0")/.."
source tests/expect.sh
cases=tests/cases/char
scratch=build/tests/char
rm -rf "$scratch"
mkdir -p "$scratch"

[[ -s build/extracted/eg_inv_1.spice && -s build/extracted/eg_nand3_1.spice ]] \
    || { echo "test_char: no extracted netlists under build/extracted (make extract)"; exit 1; }

# Procedures
tclsh tests/test_char.tcl
units=$?

# copy NAME: a characteriser tree of its own, with the built netlists
copy() {
    local tree=$scratch/$1
    mkdir -p "$tree/cells" "$tree/build"
    cp -r char "$tree/"
    cp cells/library.tcl "$tree/cells/"
    for cell in eg_inv_1 eg_nand3_1; do
        mkdir -p "$tree/cells/$cell"
        cp cells/$cell/$cell.lef "$tree/cells/$cell/"
    done
    cp -r build/extracted "$tree/build/"
    echo "$tree"
}

# ------------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------------

tree=$(copy no_netlist)
rm -r "$tree/build/extracted"
expect 1 "has no extracted netlist"  tclsh $tree/char/run.tcl --corner tt_025C_0v50 eg_inv_1

# A window far shorter than the edge leaves the delay measures untriggered
tree=$(copy short_window)
sed -i 's/^\(    variable settle *\)20$/\10.01/' $tree/char/lib.tcl
expect 0 "variable settle    0.01"    grep settle $tree/char/lib.tcl
expect 1 "a measure did not trigger" env CHAR_JOBS=2 tclsh $tree/char/run.tcl --corner tt_025C_0v50 eg_inv_1
expect 0 ""                          test ! -e $tree/build/char/tt_025C_0v50/eg_inv_1/eg_inv_1.tables

# At gmin 1e-15 the cold leakage moves by far more than 2 %
tree=$(copy gmin_moves)
sed -i 's/^\(    variable gmin_low *\)1e-24$/\11e-15/' $tree/char/lib.tcl
expect 0 "variable gmin_low  1e-15"  grep gmin_low $tree/char/lib.tcl
expect 1 "leakage moved"             env CHAR_JOBS=2 tclsh $tree/char/run.tcl --corner ss_n40C_0v50 eg_inv_1
expect 0 ""                          test ! -e $tree/build/char/ss_n40C_0v50/eg_inv_1/eg_inv_1.tables

# Three side states sensitise B1 to Y; each edge keeps the slowest
tree=$(copy three_states)
cat $cases/eg_test_a21oi.tcl >>$tree/cells/library.tcl
mkdir -p $tree/cells/eg_test_a21oi
cp $cases/eg_test_a21oi.lef $tree/cells/eg_test_a21oi/
cp $cases/eg_test_a21oi.spice $tree/build/extracted/
expect 0 "eg_test_a21oi at tt_025C_0v50" \
    env CHAR_JOBS=2 tclsh $tree/char/run.tcl --corner tt_025C_0v50 eg_test_a21oi
unit=$tree/build/char/tt_025C_0v50/eg_test_a21oi
log=$unit/select_B1_Y_negative_unate/ngspice.log
states='{!A1 & !A2} {!A1 & A2} {A1 & !A2}'
fall=$(tclsh $cases/slowest_state.tcl $log 0 "$states")
rise=$(tclsh $cases/slowest_state.tcl $log 4 "$states")
expect 0 "B1 to Y negative_unate fall: side state $fall," cat $unit/report.txt
expect 0 "B1 to Y negative_unate rise: side state $rise," cat $unit/report.txt
expect 0 "A1 to Y negative_unate rise: side state A2 & !B1," cat $unit/report.txt
expect 0 "wrote $scratch/three_states.lib" \
    tclsh char/liberty.tcl tt_025C_0v50 $scratch/three_states.lib $unit/eg_test_a21oi.tables

# A ladder of capacitors all heavier than the pin cannot match it
tree=$(copy heavy_ladder)
sed -i 's/^\(variable char::ladder *\){0.4 0.6 0.8 1.0 1.2 1.5 2.0 2.5 3.0 4.0 5.0 6.0 8.0}$/\1{1.2 1.5}/' $tree/char/lib.tcl
expect 0 "char::ladder         {1.2 1.5}" grep "variable char::ladder" $tree/char/lib.tcl
expect 1 "eg_inv_1 A fall at tt_025C_0v50: delay .* lies outside the ladder" \
    env CHAR_JOBS=2 tclsh $tree/char/run.tcl --corner tt_025C_0v50 eg_inv_1
expect 0 ""                          test ! -e $tree/build/char/tt_025C_0v50/eg_inv_1/eg_inv_1.tables

tree=$(copy no_models)
expect 1 "ngspice failed: Error: Could not find library file" \
    env PDK_ROOT=$scratch/nokit CHAR_JOBS=2 tclsh $tree/char/run.tcl --corner tt_025C_0v50 eg_inv_1

tree=$(copy arguments)
expect 1 "not a corner"              tclsh $tree/char/run.tcl --corner nokit_025C_0v50 eg_inv_1
expect 1 "not in cells/library.tcl"  tclsh $tree/char/run.tcl --corner tt_025C_0v50 eg_none_1
expect 1 "CHAR_JOBS must be"         env CHAR_JOBS=0 tclsh $tree/char/run.tcl --corner tt_025C_0v50 eg_inv_1
expect 1 "usage"                     tclsh $tree/char/run.tcl eg_inv_1

# ------------------------------------------------------------------------
# Liberty writer
# ------------------------------------------------------------------------

good=$cases/eg_inv_1.tables
lib=$scratch/case.lib
expect 0 "wrote $lib"                tclsh char/liberty.tcl tt_025C_0v50 $lib $good
expect 0 'when : "!A"'               cat $lib
expect 1 "is of corner tt_025C_0v50" tclsh char/liberty.tcl ss_n40C_0v50 $lib $good
expect 1 "no table file"             tclsh char/liberty.tcl tt_025C_0v50 $lib $cases/none.tables
sed 's/^table A Y negative_unate cell_fall /table A Y negative_unate cell_fall 1.5 /' $good >$scratch/long.tables
expect 1 "'table' takes 29 values"   tclsh char/liberty.tcl tt_025C_0v50 $lib $scratch/long.tables
sed '/^table A Y negative_unate fall_energy/d' $good >$scratch/no_energy.tables
expect 1 "no fall_energy table"      tclsh char/liberty.tcl tt_025C_0v50 $lib $scratch/no_energy.tables
sed '/^leakage A /d' $good >$scratch/one_state.tables
expect 1 "not one per input vector"  tclsh char/liberty.tcl tt_025C_0v50 $lib $scratch/one_state.tables
sed '/^capacitance A /d' $good >$scratch/no_capacitance.tables
expect 1 "no capacitance of A"       tclsh char/liberty.tcl tt_025C_0v50 $lib $scratch/no_capacitance.tables

# The input edges of every table become the library's driver waveforms,
# each row drawn from the edge of its own slew
tclsh char/liberty.tcl tt_025C_0v50 $lib $good >/dev/null
expect 0 'driver_waveform_name : "eg_edge_fall"'  cat $lib
expect 0 'driver_waveform_fall : "eg_edge_fall"'  cat $lib
expect 0 '"0, 14.64, 27.72, 57.408'  cat $lib
sed 's/^edge fall 60 0.0000 0.0610 /edge fall 60 0.0000 0.0700 /' $good >$scratch/row_60.tables
expect 0 "^1$"                       grep -c "^edge fall 60 0.0000 0.0700 " $scratch/row_60.tables
expect 0 "wrote $scratch/row_60.lib" tclsh char/liberty.tcl tt_025C_0v50 $scratch/row_60.lib $scratch/row_60.tables
expect 0 '"0, 4.2, 6.93, 14.352'     cat $scratch/row_60.lib
expect 0 '"0, 1.83, 3.465, 7.176'    cat $scratch/row_60.lib
expect 1 ""                          grep '"0, 1.05, \|"0, 16.8, ' $scratch/row_60.lib

# Cells whose edges differ in one row cannot share a library
sed 's/^cell eg_inv_1/cell eg_other_1/; s/^edge fall 60 0.0000 0.0610 /edge fall 60 0.0000 0.0611 /' $good >$scratch/other_edge.tables
expect 0 "^1$"                       grep -c "^edge fall 60 0.0000 0.0611 " $scratch/other_edge.tables
expect 1 "eg_other_1 has another edge than eg_inv_1" \
    tclsh char/liberty.tcl tt_025C_0v50 $lib $good $scratch/other_edge.tables

# ------------------------------------------------------------------------
# Verilog generator
# ------------------------------------------------------------------------

tclsh char/liberty.tcl tt_025C_0v50 $lib $good >/dev/null
expect 0 "(A => Y) = (95.189, 99.078)" sh -c "tclsh char/verilog.tcl $lib $scratch/verilog eg_inv_1 && cat $scratch/verilog/eg_inv_1.v"
expect 1 "holds no cell eg_nand3_1"  tclsh char/verilog.tcl $lib $scratch/verilog eg_nand3_1
sed 's/^\( *cell_rise ("delay_5x5") \){/\1/' $lib >$scratch/unclosed.lib
expect 1 "closes no group"           tclsh char/verilog.tcl $scratch/unclosed.lib $scratch/verilog eg_inv_1
sed 's/"63.3518, 75.254, 95.1889/"63.3518, 75.254, 9S.1889/' $lib >$scratch/letter.lib
expect 1 "is not a number"           tclsh char/verilog.tcl $scratch/letter.lib $scratch/verilog eg_inv_1
sed 's/function : "!A"/function : "A'"'"'"/' $lib >$scratch/postfix.lib
expect 1 "does not take"             tclsh char/verilog.tcl $scratch/postfix.lib $scratch/verilog eg_inv_1
expect 1 "couldn't open"             tclsh char/verilog.tcl $scratch/none.lib $scratch/verilog eg_inv_1

((units == 0)) || failed=$((failed + 1))
summary test_char
