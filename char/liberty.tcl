#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# liberty.tcl   Liberty writer from the characteriser's tables
# ------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib.tcl]

if {$argc < 3} {
    puts stderr "usage: tclsh char/liberty.tcl CORNER OUTPUT.lib TABLES..."
    exit 2
}
set corner [lindex $argv 0]
set output [lindex $argv 1]
set paths  [lrange $argv 2 end]
set library eg_nearvt_carrycells__$corner

proc numbers {values} {
    return [join [lmap value $values {format %.6g $value}] ", "]
}

# Five rows of a 5 x 5 table
proc rows {values indent} {
    set rows {}
    for {set row 0} {$row < 5} {incr row} {
        lappend rows "\"[numbers [lrange $values [expr {$row * 5}] [expr {$row * 5 + 4}]]]\""
    }
    return [join $rows ", \\\n$indent"]
}

proc table_group {name template values indent} {
    set lines [list "$indent$name (\"$template\") \{"]
    lappend lines "$indent    values ([rows $values "$indent            "]);"
    lappend lines "$indent\}"
    return $lines
}

# ------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------

set cells {}
foreach path $paths {
    if {[catch {char::read_tables $path} tables]} {
        puts stderr "liberty: $tables"
        exit 1
    }
    if {[dict get $tables corner] ne $corner} {
        puts stderr "liberty: $path is of corner [dict get $tables corner], not $corner"
        exit 1
    }
    lappend cells $tables
}
set first [lindex $cells 0]
set waveform_template "waveform_5x[llength [dict get $first shares]]"
set vdd   [dict get $first vdd]
set temp  [dict get $first temp]
set slews [dict get $first index_1]
set loads [dict get $first index_2]
set shares [dict get $first shares]
foreach tables $cells {
    foreach word {vdd temp index_1 index_2 shares edge} {
        if {[dict get $tables $word] ne [dict get $first $word]} {
            puts stderr "liberty: [dict get $tables cell] has another $word than [dict get $first cell]"
            exit 1
        }
    }
}

# ------------------------------------------------------------------------
# Header
# ------------------------------------------------------------------------

set lines [list \
    "/* $library.lib, written by char/liberty.tcl (make liberty)" \
    "   from the tables of char/run.tcl on extracted netlists */" \
    "library (\"$library\") \{" \
    "    delay_model : \"table_lookup\";" \
    "    time_unit : \"1ns\";" \
    "    voltage_unit : \"1V\";" \
    "    current_unit : \"1uA\";" \
    "    leakage_power_unit : \"1pW\";" \
    "    pulling_resistance_unit : \"1kohm\";" \
    "    capacitive_load_unit (1, \"pf\");" \
    "    input_threshold_pct_rise : 50;" \
    "    input_threshold_pct_fall : 50;" \
    "    output_threshold_pct_rise : 50;" \
    "    output_threshold_pct_fall : 50;" \
    "    slew_lower_threshold_pct_rise : 20;" \
    "    slew_lower_threshold_pct_fall : 20;" \
    "    slew_upper_threshold_pct_rise : 80;" \
    "    slew_upper_threshold_pct_fall : 80;" \
    "    slew_derate_from_library : 1;" \
    "    default_max_transition : [lindex $slews end];" \
    "    nom_process : 1;" \
    "    nom_temperature : $temp;" \
    "    nom_voltage : $vdd;" \
    "    operating_conditions (\"$corner\") \{" \
    "        process : 1;" \
    "        temperature : $temp;" \
    "        voltage : $vdd;" \
    "    \}" \
    "    default_operating_conditions : \"$corner\";" \
    "    voltage_map (\"VPWR\", $vdd);" \
    "    voltage_map (\"VPB\", $vdd);" \
    "    voltage_map (\"VGND\", 0);" \
    "    voltage_map (\"VNB\", 0);" \
    "    lu_table_template (\"delay_5x5\") \{" \
    "        variable_1 : input_net_transition;" \
    "        variable_2 : total_output_net_capacitance;" \
    "        index_1 (\"[numbers $slews]\");" \
    "        index_2 (\"[numbers $loads]\");" \
    "    \}" \
    "    power_lut_template (\"energy_5x5\") \{" \
    "        variable_1 : input_transition_time;" \
    "        variable_2 : total_output_net_capacitance;" \
    "        index_1 (\"[numbers $slews]\");" \
    "        index_2 (\"[numbers $loads]\");" \
    "    \}" \
    "    lu_table_template (\"$waveform_template\") \{" \
    "        variable_1 : input_net_transition;" \
    "        variable_2 : normalized_voltage;" \
    "        index_1 (\"[numbers $slews]\");" \
    "        index_2 (\"[numbers $shares]\");" \
    "    \}"]

# Every table was taken with these edges, each row's shape scaled to its
# slew
foreach edge {rise fall} {
    set rows {}
    foreach slew $slews {
        lappend rows "\"[numbers [lmap time [dict get $first edge $edge $slew] {expr {$time * $slew}}]]\""
    }
    lappend lines "    normalized_driver_waveform (\"$waveform_template\") \{" \
        "        driver_waveform_name : \"eg_edge_$edge\";" \
        "        index_1 (\"[numbers $slews]\");" \
        "        index_2 (\"[numbers $shares]\");" \
        "        values ([join $rows ", \\\n                "]);" \
        "    \}"
}

# ------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------

foreach tables $cells {
    set cell [dict get $tables cell]
    lappend lines "" "    cell (\"$cell\") \{"
    lappend lines "        area : [dict get $tables area];"

    set sum 0.0
    foreach entry [dict get $tables leakage] {
        set sum [expr {$sum + [lindex $entry 1]}]
    }
    set count [llength [dict get $tables leakage]]
    if {$count != (1 << [llength [dict get $tables inputs]])} {
        puts stderr "liberty: $cell has $count leakage states, not one per input vector"
        exit 1
    }
    lappend lines "        cell_leakage_power : [format %.6g [expr {$sum / $count * 1e12}]];"
    foreach entry [dict get $tables leakage] {
        lassign $entry when watts
        lappend lines "        leakage_power () \{" \
            "            when : \"$when\";" \
            "            value : [format %.6g [expr {$watts * 1e12}]];" \
            "        \}"
    }

    foreach {pin type} {VPWR primary_power VGND primary_ground VPB nwell VNB pwell} {
        lappend lines "        pg_pin (\"$pin\") \{" \
            "            voltage_name : \"$pin\";" \
            "            pg_type : $type;" \
            "        \}"
    }

    foreach pin [dict get $tables inputs] {
        if {![dict exists $tables capacitance $pin]} {
            puts stderr "liberty: $cell has no capacitance of $pin"
            exit 1
        }
        lassign [dict get $tables capacitance $pin] rise fall
        lappend lines "        pin (\"$pin\") \{" \
            "            direction : input;" \
            "            driver_waveform_rise : \"eg_edge_rise\";" \
            "            driver_waveform_fall : \"eg_edge_fall\";" \
            "            related_power_pin : \"VPWR\";" \
            "            related_ground_pin : \"VGND\";" \
            "            capacitance : [format %.6g [expr {($rise + $fall) / 2.0}]];" \
            "            rise_capacitance : $rise;" \
            "            fall_capacitance : $fall;" \
            "            max_transition : [lindex $slews end];" \
            "        \}"
    }

    dict for {pin function} [dict get $tables outputs] {
        lappend lines "        pin (\"$pin\") \{" \
            "            direction : output;" \
            "            function : \"$function\";" \
            "            related_power_pin : \"VPWR\";" \
            "            related_ground_pin : \"VGND\";" \
            "            max_capacitance : [lindex $loads end];"
        set found 0
        foreach timing [dict get $tables timing] {
            lassign $timing input out sense when
            if {$out ne $pin} {
                continue
            }
            incr found
            set indent "                "
            lappend lines "            timing () \{" \
                "${indent}related_pin : \"$input\";" \
                "${indent}timing_sense : $sense;" \
                "${indent}timing_type : combinational;"
            if {$when ne ""} {
                lappend lines "${indent}when : \"$when\";" "${indent}sdf_cond : \"$when\";"
            }
            foreach kind {cell_rise rise_transition cell_fall fall_transition} {
                set key [list $input $out $sense $kind]
                if {![dict exists $tables table $key]} {
                    puts stderr "liberty: $cell has no $kind table of $input to $out"
                    exit 1
                }
                lappend lines {*}[table_group $kind delay_5x5 [dict get $tables table $key] $indent]
            }
            lappend lines "            \}" "            internal_power () \{" \
                "${indent}related_pin : \"$input\";"
            if {$when ne ""} {
                lappend lines "${indent}when : \"$when\";"
            }
            foreach {kind group} {rise_energy rise_power fall_energy fall_power} {
                set key [list $input $out $sense $kind]
                if {![dict exists $tables table $key]} {
                    puts stderr "liberty: $cell has no $kind table of $input to $out"
                    exit 1
                }
                lappend lines {*}[table_group $group energy_5x5 [dict get $tables table $key] $indent]
            }
            lappend lines "            \}"
        }
        if {!$found} {
            puts stderr "liberty: $cell has no arc to $pin"
            exit 1
        }
        lappend lines "        \}"
    }
    lappend lines "    \}"
}
lappend lines "\}"

file mkdir [file dirname $output]
set handle [open $output.part w]
puts $handle [join $lines \n]
close $handle
file rename -force $output.part $output
puts "liberty: wrote $output ([llength $cells] cells)"
