# ------------------------------------------------------------------------
# test_char.tcl   cases of the characteriser's procedures
# ------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char lib.tcl]
source [file join $root char liberty_read.tcl]
set cases [file join $root tests cases char]
set scratch [file join $root build tests char_units]
file delete -force $scratch
file mkdir $scratch

set passed 0
set failed 0

# check NAME SCRIPT WANT: SCRIPT returns WANT
proc check {name script want} {
    if {[catch {uplevel #0 $script} got]} {
        set got "error: $got"
    }
    if {$got eq $want} {
        incr ::passed
    } else {
        incr ::failed
        puts "FAIL $name: wanted '$want', got '$got'"
    }
}

# refused NAME SCRIPT TEXT: SCRIPT fails with a message holding TEXT
proc refused {name script text} {
    if {![catch {uplevel #0 $script} got]} {
        incr ::failed
        puts "FAIL $name: passed with '$got', wanted a failure saying '$text'"
    } elseif {[string first $text $got] < 0} {
        incr ::failed
        puts "FAIL $name: failed with '$got', wanted '$text'"
    } else {
        incr ::passed
    }
}

proc write {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# ------------------------------------------------------------------------
# Edge shapes of the cases
# ------------------------------------------------------------------------

# Rows at every table slew of both corners, the falling row at the fourth
# slew of another shape. The cases read this file rather than
# char/edge_shapes.txt, whose rows make edges rewrites.
set rise_times {0.0000 0.0519 0.0979 0.2003 0.3221 0.5076 0.6694 0.8184 0.9687 1.1285 1.3038
                1.5076 1.6346 1.8085 1.9457 2.1703 2.2920 2.3724 2.5242 2.7487 3.6774}
set fall_times {0.0000 0.0610 0.1155 0.2392 0.3900 0.6230 0.8139 0.9698 1.1162 1.2660 1.4294
                1.6230 1.7405 1.8892 1.9891 2.1360 2.3049 2.3835 2.5076 2.6535 3.8172}
set other_fall {0.0000 0.0553 0.1050 0.2188 0.3606 0.5847 0.7757 0.9337 1.0796 1.2296 1.3933
                1.5847 1.7015 1.8496 1.9493 2.0946 2.3179 2.4286 2.5420 2.6662 3.8844}

proc shape_text {} {
    set lines [list "# cases.txt, edge rows of tests/test_char.tcl" [list shares {*}$char::edge_shares]]
    foreach corner {tt_025C_0v50 ss_n40C_0v50} {
        set slews [dict get [char::corner_info $corner] slews]
        lappend lines [list chosen $corner rise [lindex $slews 2] mean 1.500 3]
        foreach edge {rise fall} {
            foreach slew $slews {
                if {$edge eq "rise"} {
                    set times $::rise_times
                } elseif {$slew == [lindex $slews 3]} {
                    set times $::other_fall
                } else {
                    set times $::fall_times
                }
                lappend lines [list shape $corner $edge $slew {*}$times]
            }
        }
    }
    return [join $lines \n]\n
}
set shape_file [shape_text]
set char::shapes [write cases.txt $shape_file]
unset -nocomplain char::shape_cache

# The row line of one slew, and the file with text in that row replaced
proc row {corner edge slew} {
    return [lindex [regexp -inline "shape $corner $edge $slew \[^\n\]*" $::shape_file] 0]
}
proc edit_row {corner edge slew from to} {
    set line [row $corner $edge $slew]
    return [string map [list $line [string map [list $from $to] $line]] $::shape_file]
}

# ------------------------------------------------------------------------
# Functions, vectors and side states
# ------------------------------------------------------------------------

check   function_inverter  {char::evaluate {!A} {A} {A 0}} 1
check   function_nand3     {char::evaluate {!(A & B & C)} {A B C} {A 1 B 1 C 1}} 0
check   function_nand3_one {char::evaluate {!(A & B & C)} {A B C} {A 1 B 0 C 1}} 1
check   function_xor       {char::evaluate {A ^ B} {A B} {A 1 B 1}} 0
check   function_or_and    {char::evaluate {!((A1 & A2) | B1)} {A1 A2 B1} {A1 1 A2 1 B1 0}} 0
refused function_plus      {char::function_expr {A + B} {A B}} "cannot be read"
refused function_unknown   {char::function_expr {!(A & D)} {A B}} "not an input"
refused function_dangling  {char::function_expr {A &} {A B}} "not an expression"
refused function_unclosed  {char::function_expr {!(A & B} {A B}} "not an expression"

check   arguments_mixed    {char::corner_arguments {a --corner tt b --corner ss}} {{tt ss} {a b}}
check   arguments_none     {char::corner_arguments {}} {{} {}}
check   arguments_dangling {char::corner_arguments {a --corner}} {}
check   arguments_other    {char::corner_arguments {--cell a}} {}
check   vectors_order      {char::vectors {A B}} {{A 0 B 0} {A 0 B 1} {A 1 B 0} {A 1 B 1}}
check   when_state         {char::when {A 0 B 1 C 0}} {!A & B & !C}

check   sensitising_nand3  {char::sensitising {!(A & B & C)} {A B C} B} {negative_unate {{A 1 C 1}}}

# Outputs whose load the supplies charge, by the input's new level
set half_adder {inputs {A B} outputs {COUT {A & B} SUM {A ^ B}}}
set both_follow {inputs {A} outputs {X {A} Y {A}}}
check   rising_inverter    {char::rising_outputs {inputs {A} outputs {Y {!A}}} {} A 0} 1
check   rising_inverter_up {char::rising_outputs {inputs {A} outputs {Y {!A}}} {} A 1} 0
check   rising_ha_carry    {char::rising_outputs $half_adder {A 1} B 1} 1
check   rising_ha_sum      {char::rising_outputs $half_adder {A 1} B 0} 1
check   rising_ha_held     {char::rising_outputs $half_adder {A 0} B 0} 0
check   rising_ha_both_low {char::rising_outputs $half_adder {A 0} B 1} 1
check   rising_two         {char::rising_outputs $both_follow {} A 1} 2
check   rising_none        {char::rising_outputs $both_follow {} A 0} 0
refused rising_garbled     {char::rising_outputs {inputs {A} outputs {Y {A +}}} {} A 1} "cannot be read"
check   sensitising_xor    {char::sensitising {A ^ B} {A B} A} {positive_unate {{B 0}} negative_unate {{B 1}}}
check   sensitising_maj    {char::sensitising {(A & B) | (A & C) | (B & C)} {A B C} A} \
    {positive_unate {{B 0 C 1} {B 1 C 0}}}
check   sensitising_a21oi  {char::sensitising {!((A1 & A2) | B1)} {A1 A2 B1} B1} \
    {negative_unate {{A1 0 A2 0} {A1 0 A2 1} {A1 1 A2 0}}}

# ------------------------------------------------------------------------
# Slowest side state
# ------------------------------------------------------------------------

check   slowest_second     {char::slowest {{{B 0} 2.0e-8} {{B 1} 3.0e-8}}} {{B 1} 3.0e-8}
check   slowest_first      {char::slowest {{{B 0} 3.0e-8} {{B 1} 2.0e-8}}} {{B 0} 3.0e-8}
check   slowest_of_three   {char::slowest {{x 1} {y 5} {z 4}}} {y 5}
check   slowest_tie_first  {char::slowest {{x 4} {y 4}}} {x 4}
refused slowest_none       {char::slowest {}} "no side state"
refused slowest_garbled    {char::slowest {{x 1} {y 4e-8x}}} "not a number"

# ------------------------------------------------------------------------
# Leakage numerics
# ------------------------------------------------------------------------

check   move_inside        {format %.4f [char::leakage_move case 1.0e-12 1.019e-12]} 0.0190
refused move_past_up       {char::leakage_move case 1.0e-12 1.021e-12} "moved 2.10 %"
refused move_past_down     {char::leakage_move case 1.0e-12 0.979e-12} "moved 2.10 %"
refused move_past_reversed {char::leakage_move case 1.021e-12 1.0e-12} "moved 2.06 %"
refused move_negative      {char::leakage_move case -1.0e-15 -1.0e-15} "reading is not positive"
refused move_garbled       {char::leakage_move case 1.0e-12 nan} "not a number"
check   unresolved_below   {char::leakage_status 0.49e-15} unresolved
check   resolved_above     {char::leakage_status 0.51e-15} resolved

# ------------------------------------------------------------------------
# Netlist, weakest current and stop time
# ------------------------------------------------------------------------

set netlist [char::read_netlist [file join $cases two_devices.spice] eg_test]
set swapped [char::read_netlist [file join $cases two_devices_swapped.spice] eg_test]
check   netlist_ports      {dict get $netlist ports} {A VGND VNB VPB VPWR Y}
check   netlist_output_cap {format %.3g [dict get $netlist caps Y]} 3e-15
check   weakest_tt         {format %.4g [char::weakest_current $netlist tt_025C_0v50]} 3.055e-08
check   weakest_tt_swapped {format %.4g [char::weakest_current $swapped tt_025C_0v50]} 3.055e-08
check   weakest_ss         {format %.4g [char::weakest_current $netlist ss_n40C_0v50]} 2.665e-10
check   weakest_ss_swapped {format %.4g [char::weakest_current $swapped ss_n40C_0v50]} 2.665e-10

# 20 x (5.2 fF + 3 fF) x 0.5 V / 30.55 nA, plus the longer input edge of
# the cases' rows at 60 ns: the falling one, 3.8172 slews
check   window_tt          {format %.4g [lindex [char::timing 60 0.0052 $netlist Y tt_025C_0v50] 1]} 2.913e-06
check   edge_tt            {format %.4g [lindex [char::timing 60 0.0052 $netlist Y tt_025C_0v50] 0]} 2.29e-07
check   netlist_instance   {lrange [lindex [dict get $netlist instances] 1] 1 2} \
    {{Y A VGND VNB} sky130_fd_pr__nfet_01v8_lvt}
check   netlist_parameters {dict get [lindex [dict get $netlist instances] 1 3] ad} 0.12
set garbled [write garbled.spice [string map {ad=0.12 ad:0.12} [read_text [file join $cases two_devices.spice]]]]
refused netlist_parameter  {char::read_netlist $garbled eg_test} "cannot read 'ad:0.12'"
refused netlist_missing    {char::read_netlist [file join $cases none.spice] eg_test} "has no extracted netlist"
refused netlist_other_cell {char::read_netlist [file join $cases two_devices.spice] eg_other} "holds no subcircuit"
set hvt [write hvt.spice [string map {pfet_01v8 pfet_01v8_lvx} [read_text [file join $cases two_devices.spice]]]]
refused device_unknown     {char::weakest_current [char::read_netlist $hvt eg_test] tt_025C_0v50} "no on-current"
check   nodes_order        {char::nodes $netlist eg_test {Y y A a}} {a 0 0 vpwr vpwr y}
refused nodes_unknown_port {char::nodes $netlist eg_test {A a}} "port Y is neither a rail nor a pin"
refused corner_unknown     {char::corner_info nokit_025C_0v50} "not a corner"
refused cell_unknown       {char::cell_info eg_none_1} "not in cells/library.tcl"

# ------------------------------------------------------------------------
# ngspice logs
# ------------------------------------------------------------------------

check   log_points         {dict keys [char::results [file join $cases points.out] point {0.0 0.1} 8]} {0.0 0.1}
refused log_measure_failed {char::results [file join $cases measure_failed.out] point {0.0 0.1} 8} "a measure did not trigger"
refused log_point_missing  {char::results [file join $cases point_missing.out] point {0.0 0.1} 8} "no result for point 0.1"
refused log_garbled        {char::results [file join $cases garbled.out] point {0.0 0.1} 8} "is not a number"
set path [write nan.out [string map {2.73444E-08 nan} [read_text [file join $cases points.out]]]]
refused log_nan            {char::results $path point {0.0 0.1} 8} "'nan', which is not a number"
refused log_twice          {char::results [file join $cases twice.out] point {0.0 0.1} 8} "appears twice"
refused log_short          {char::results [file join $cases points.out] point {0.0 0.1} 9} "holds 8 values, not 9"
refused log_missing        {char::results [file join $cases none.out] point {0.0} 8} "no ngspice log"

# ------------------------------------------------------------------------
# Table files
# ------------------------------------------------------------------------

set good [read_text [file join $cases eg_inv_1.tables]]
check   tables_good        {dict get [char::read_tables [file join $cases eg_inv_1.tables]] cell} eg_inv_1
check   tables_leakage     {llength [dict get [char::read_tables [file join $cases eg_inv_1.tables]] leakage]} 2

check   tables_edge_rows   {dict keys [dict get [char::read_tables [file join $cases eg_inv_1.tables]] edge fall]} \
    {15 30 60 120 240}

set path [write no_fall.tables [regsub -all {\nedge fall [^\n]*} $good ""]]
refused tables_no_fall     {char::read_tables $path} "no 'fall' input edge at 15 ns"
set path [write fall_row_missing.tables [regsub {\nedge fall 120 [^\n]*} $good ""]]
refused tables_row_missing {char::read_tables $path} "no 'fall' input edge at 120 ns"
set rise_row [lindex [regexp -inline {\nedge rise 60 [^\n]*} $good] 0]
set path [write rise_row_twice.tables [string map [list $rise_row $rise_row$rise_row] $good]]
refused tables_row_twice   {char::read_tables $path} "a second rise input edge at 60 ns"
set path [write row_off_index.tables [regsub {\nedge rise 240 } $good "\nedge rise 480 "]]
refused tables_row_off     {char::read_tables $path} "no 'rise' input edge at 240 ns"
set path [write short_edge.tables [regsub {(\nedge rise 30( \S+){20}) \S+} $good {\1}]]
refused tables_short_edge  {char::read_tables $path} "the rise input edge at 30 ns has 20 times for 21 shares"
set path [write no_shares.tables [regsub {\nshares [^\n]*} $good ""]]
refused tables_no_shares   {char::read_tables $path} "no 'shares' line"
set path [write unbalanced.tables [string map {"timing A Y negative_unate \{\}" "timing A Y negative_unate \{"} $good]]
refused tables_unbalanced  {char::read_tables $path} "cannot read"
set path [write unknown.tables "$good\nslope A 1\n"]
refused tables_unknown     {char::read_tables $path} "unknown line"
set path [write short.tables [regsub {index_1 15 30 60 120 240} $good {index_1 15 30 60 120}]]
refused tables_short_index {char::read_tables $path} "'index_1' takes 5 values"
set path [write letter.tables [regsub {(table A Y negative_unate cell_rise )\S+} $good {\13B.5}]]
refused tables_letter      {char::read_tables $path} "'3B.5' is not a number"
set path [write no_area.tables [regsub {\narea [0-9.]+} $good ""]]
refused tables_no_area     {char::read_tables $path} "no 'area' line"
set path [write status.tables [regsub {0.0000 resolved} $good {0.0000 ranked}]]
refused tables_status      {char::read_tables $path} "status 'ranked'"
set path [write sense.tables [regsub {timing A Y negative_unate} $good {timing A Y non_unate}]]
refused tables_sense       {char::read_tables $path} "not a unate sense"
refused tables_missing     {char::read_tables [file join $cases none.tables]} "no table file"

# ------------------------------------------------------------------------
# Input edge shapes
# ------------------------------------------------------------------------

# Crossing times of a straight ramp from 0 to 1 s: the shape is the ramp
# itself in units of its 20 to 80 % time (0.6 s)
set ramp_times [lmap level $char::edge_levels {expr {$level * 1.0}}]
set ramp_shape [char::normalise_edge ramp $ramp_times]
check   normalise_ramp_80  {char::shape_time $char::edge_shares $ramp_shape 0.8} 1.3317
check   normalise_ramp_end {lindex $ramp_shape end} 1.6633
check   normalise_offset   {char::normalise_edge later [lmap time $ramp_times {expr {$time + 5.0}}]} $ramp_shape
refused normalise_short    {char::normalise_edge short [lrange $ramp_times 1 end]} "20 crossing times for 21 shares"
refused normalise_falling  {char::normalise_edge back [lreverse $ramp_times]} "do not rise"
refused normalise_garbled  {char::normalise_edge letter [lreplace $ramp_times 3 3 0.O5]} "'0.O5' is not a number"

# Four shares, with one shape bent at 0.8 by a given amount after
# aligning at 0.5
set shares {0 0.01 0.2 0.5 0.8 0.99 1}
set base   {0 0.1 0.5 1.0 1.5 2.0 2.5}
proc bent {amount} {
    return [lreplace $::base 4 4 [expr {1.5 + $amount}]]
}
check   mean_two           {char::mean_shape $shares [dict create a $base b [bent 0.04]]} \
    {0.0000 0.1000 0.5000 1.0000 1.5200 2.0000 2.5000}
refused mean_none          {char::mean_shape $shares {}} "no shape to take the mean of"

# Tails from 60 % to 99 %: base 1.5, long 2.0, short 1.2
set long  {0 0.1 0.5 1.0 1.5 2.5 3.0}
set short {0 0.1 0.5 1.0 1.4 1.8 2.5}
check   tail_base          {char::tail $shares $base} 1.5
check   tails_short_first  {char::tail_extremes $shares [dict create c $short a $base b $long]} {c b}
check   tails_long_first   {char::tail_extremes $shares [dict create b $long a $base c $short]} {c b}
check   tails_tie          {char::tail_extremes $shares [dict create a $base b $base]} {a a}
refused tails_none         {char::tail_extremes $shares {}} "no shape to compare tails of"
check   quartile_ordered   {char::tail_quantiles $shares [dict create c $short a $base b $long] {0 0.5 1}} {c a b}
check   quartile_turned    {char::tail_quantiles $shares [dict create b $long a $base c $short] {0 0.5 1}} {c a b}
check   quartile_rounded   {char::tail_quantiles $shares [dict create c $short a $base b $long] {0.24 0.26}} {c a}
check   quartile_tie       {char::tail_quantiles $shares [dict create a $base b $base] {0 1}} {a b}
check   quartile_once      {char::tail_quantiles $shares [dict create a $base b $long] {0.5 1}} {b}
refused quartile_past      {char::tail_quantiles $shares [dict create a $base] {1.01}} "share '1.01' does not lie from 0 to 1"
refused quartile_none      {char::tail_quantiles $shares {} {0.5}} "no shape to order by tail"

# Rows of tt; the geometric midpoint of 30 and 60 ns is 42.43 ns
set slews {15 30 60 120 240}
check   nearest_below_mid  {char::nearest_row $slews 42.42} 30
check   nearest_above_mid  {char::nearest_row $slews 42.43} 60
check   nearest_mid_tie    {char::nearest_row $slews [expr {sqrt(30 * 60.0)}]} 30
check   nearest_on_row     {char::nearest_row $slews 60} 60
check   nearest_below      {char::nearest_row $slews 1.5} 15
check   nearest_above      {char::nearest_row $slews 5000} 240
check   nearest_unsorted   {char::nearest_row {240 60 15 120 30} 100.0} 120

# Whole numbers, which Tcl divides as integers
check   nearest_whole      {char::nearest_row {30 240} 120} 240
refused nearest_letter     {char::nearest_row $slews 6O} "slew '6O' is not a positive number"
refused nearest_zero       {char::nearest_row $slews 0} "slew '0' is not a positive number"

# Least worst error, in %
check   worst_second       {char::least_worst {a {1.0 -2.0} b {0.5 0.7}} 0} {b 0.7 0.6}
check   worst_first        {char::least_worst {b {0.5 0.7} a {1.0 -2.0}} 0} {b 0.7 0.6}
check   worst_tie_earlier  {char::least_worst {a {1.0 -2.0} b {2.0 1.0} c {2.0 1.0}} 0} {a 2.0 1.5}
check   worst_negative     {char::least_worst {a {0.5 -3.0} b {2.5}} 0} {b 2.5 2.5}
check   worst_negative_low {char::least_worst {a {-1.0} b {2.5}} 0} {a 1.0 1.0}
check   margin_mean        {char::least_worst {a {2.0 -2.0} b {2.4 0.1}} 0.5} {b 2.4 1.25}
check   margin_mean_turned {char::least_worst {b {2.4 0.1} a {2.0 -2.0}} 0.5} {b 2.4 1.25}
check   margin_just_past   {char::least_worst {a {2.0 -2.0} b {2.5001 0.1}} 0.5} {a 2.0 2.0}
check   margin_at          {char::least_worst {a {2.0 -2.0} b {2.5 0.1}} 0.5} {b 2.5 1.3}
refused margin_negative    {char::least_worst {a {1.0}} -0.1} "margin '-0.1' is not a number of at least 0"
refused worst_no_error     {char::least_worst {a {}} 0} "candidate a has no error"
refused worst_none         {char::least_worst {} 0} "no candidate shape"
refused worst_garbled      {char::least_worst {a {1.0} b {0.5 O.7}} 0} "error 'O.7' of candidate b is not a number"

# Ladder of 1 to 4 fF whose delays rise, and a pin between rungs
set farads {1e-15 2e-15 3e-15 4e-15}
set seconds {10e-9 20e-9 40e-9 80e-9}
check   matched_between    {format %.4g [char::matched_capacitance case $farads $seconds 30e-9]} 2.5e-15
check   matched_rung       {format %.4g [char::matched_capacitance case $farads $seconds 40e-9]} 3e-15
check   matched_first      {format %.4g [char::matched_capacitance case $farads $seconds 10e-9]} 1e-15
check   matched_last       {format %.4g [char::matched_capacitance case $farads $seconds 80e-9]} 4e-15
refused matched_below      {char::matched_capacitance case $farads $seconds 9.99e-9} "lies outside the ladder's 1e-08 s to 8e-08 s"
refused matched_above      {char::matched_capacitance case $farads $seconds 80.01e-9} "lies outside the ladder"
refused matched_falling    {char::matched_capacitance case $farads {10e-9 20e-9 15e-9 80e-9} 30e-9} "do not rise"
refused matched_short      {char::matched_capacitance case $farads {10e-9 20e-9} 15e-9} "4 capacitors for 2 delays"
refused matched_garbled    {char::matched_capacitance case $farads $seconds 3O-9} "'3O-9' is not a number"

# Shape files
check   shapes_committed   {llength [dict get [char::read_shapes [file join $root char edge_shapes.txt]] shares]} 21
check   shapes_rows        {dict keys [dict get [char::read_shapes $char::shapes] shape tt_025C_0v50 fall]} {15 30 60 120 240}
check   shapes_row_120     {lindex [dict get [char::read_shapes $char::shapes] shape tt_025C_0v50 fall 120] 1} 0.0553
check   shapes_chosen      {dict get [char::read_shapes $char::shapes] chosen ss_n40C_0v50 rise 6000} {mean 1.500 3}
set path [write no_fall.txt [regsub -all {\nshape ss_n40C_0v50 fall [^\n]*} $shape_file ""]]
refused shapes_no_fall     {char::read_shapes $path} "no fall shape of ss_n40C_0v50"
set path [write row_missing.txt [string map [list "[row ss_n40C_0v50 fall 3000]\n" ""] $shape_file]]
refused shapes_row_missing {char::read_shapes $path} \
    "the fall shape of ss_n40C_0v50 has rows at {1500 6000 12000 24000} ns, not at the table slews {1500 3000 6000 12000 24000}"
set path [write row_moved.txt [edit_row tt_025C_0v50 rise 30 "rise 30 " "rise 45 "]]
refused shapes_row_moved   {char::read_shapes $path} "the rise shape of tt_025C_0v50 has rows at {15 45 60 120 240} ns"
set path [write row_extra.txt "$shape_file[string map {"rise 30 " "rise 45 "} [row tt_025C_0v50 rise 30]]\n"]
refused shapes_row_extra   {char::read_shapes $path} "has rows at {15 30 45 60 120 240} ns"
set path [write twice.txt "$shape_file[row tt_025C_0v50 rise 60]\n"]
refused shapes_twice       {char::read_shapes $path} "a second rise shape of tt_025C_0v50 at 60 ns"
set path [write chosen_short.txt "${shape_file}chosen tt_025C_0v50 fall 60 mean 1.500\n"]
refused shapes_chosen_five {char::read_shapes $path} "'chosen' takes six values"
set path [write chosen_long.txt "${shape_file}chosen tt_025C_0v50 fall 60 mean 1.500 3 4\n"]
refused shapes_chosen_long {char::read_shapes $path} "'chosen' takes six values"
set path [write chosen_letter.txt "${shape_file}chosen tt_025C_0v50 fall 60 mean 1.5OO 3\n"]
refused shapes_chosen_word {char::read_shapes $path} "'1.5OO' is not a number"
set path [write unknown.txt "${shape_file}slope 1\n"]
refused shapes_unknown     {char::read_shapes $path} "unknown line"
set path [write tolerance.txt "tolerance 0.03\n$shape_file"]
refused shapes_tolerance   {char::read_shapes $path} "unknown line 'tolerance 0.03'"
set path [write letter.txt [edit_row tt_025C_0v50 rise 60 "0.0000 0.0519" "0.0000 0.O519"]]
refused shapes_letter      {char::read_shapes $path} "'0.O519' is not a number"
set path [write few.txt "shares 0 0.2 0.5 0.8 1\nshape c rise 0 0 0.5 1 1.5 2\nshape c fall 0 0 0.5 1 1.5 2\n"]
refused shapes_few         {char::read_shapes $path} "5 shares, fewer than 12"
set path [write stretched.txt [edit_row tt_025C_0v50 rise 60 "1.5076 1.6346" "1.5106 1.6346"]]
refused shapes_unit_past   {char::read_shapes $path} "the rise shape of tt_025C_0v50 at 60 ns takes 1.003 from 20 % to 80 %"
set path [write unit_at.txt [edit_row tt_025C_0v50 rise 60 "1.5076 1.6346" "1.5096 1.6346"]]
check   shapes_unit_at     {llength [dict get [char::read_shapes $path] shares]} 21
set path [write back.txt [edit_row tt_025C_0v50 rise 120 "2.1703 2.2920" "2.1703 2.1600"]]
refused shapes_back        {char::read_shapes $path} "the rise shape of tt_025C_0v50 at 120 ns do not rise at '2.1600'"
refused shapes_missing     {char::read_shapes [file join $scratch none.txt]} "no edge shape file"

# Rows by slew
check   shape_row_60       {lindex [char::edge_shape tt_025C_0v50 fall 60] 1 1} 0.0610
check   shape_row_120      {lindex [char::edge_shape tt_025C_0v50 fall 120.0] 1 1} 0.0553
check   length_row_120     {char::edge_length tt_025C_0v50 fall 120} 3.8844
refused shape_no_row       {char::edge_shape tt_025C_0v50 rise 45} "has no rise shape of tt_025C_0v50 at 45 ns"
refused shape_letter_row   {char::edge_shape tt_025C_0v50 rise 6O} "has no rise shape of tt_025C_0v50 at 6O ns"
check   parameters_count   {llength [char::edge_parameters tt_025C_0v50 fall 120]} 21
check   parameters_value   {lindex [char::edge_parameters tt_025C_0v50 fall 120] 1} f1=0.0553
check   parameters_rise    {lindex [char::edge_parameters tt_025C_0v50 rise 60] end} r20=3.6774
check   terms_second       {lindex [char::edge_terms tt_025C_0v50 fall second slew] 2} {{second+f1*slew}}
refused parameters_no_row  {char::edge_parameters tt_025C_0v50 rise 45} "at 45 ns"

# PWL points of a falling edge start at VDD and end at 0 V
set points [char::edge_points tt_025C_0v50 fall 1e-6 60e-9 0.5]
check   points_fall_first  {lrange $points 0 1} {1e-06 0.5}
check   points_fall_last   {lindex $points end} 0
check   points_fall_80     {lindex $points [expr {2 * [lsearch $char::edge_shares 0.8] + 1}]} 0.1
check   points_rise_80     {lindex [char::edge_points tt_025C_0v50 rise 0 60e-9 0.5] [expr {2 * [lsearch $char::edge_shares 0.8] + 1}]} 0.4
refused points_corner      {char::edge_points nokit_025C_0v50 rise 0 1 0.5} "has no rise shape of nokit_025C_0v50"

# Each slew takes its own row: the falling rows at 60 and 120 ns differ
set fall_120 [char::edge_points tt_025C_0v50 fall 1e-6 120e-9 0.5]
check   points_row_60      {format %.4f [expr {([lindex $points 2] - 1e-6) / 60e-9}]} 0.0610
check   points_row_120     {format %.4f [expr {([lindex $fall_120 2] - 1e-6) / 120e-9}]} 0.0553
check   points_end_120     {format %.4g [lindex $fall_120 end-1]} 1.466e-06
refused points_no_row      {char::edge_points tt_025C_0v50 fall 0 45e-9 0.5} "has no fall shape of tt_025C_0v50 at 45"

puts "test_char_units: $passed passed, $failed failed"
exit [expr {$failed > 0}]
