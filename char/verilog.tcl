#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# verilog.tcl   cell Verilog from Liberty functions and delays
# ------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] liberty_read.tcl]

if {$argc < 3} {
    puts stderr "usage: tclsh char/verilog.tcl LIBERTY OUTPUT_FOLDER CELL..."
    exit 2
}
lassign $argv liberty_path folder
set cells [lrange $argv 2 end]

# Liberty expression to Verilog: ! & | ^ and parentheses only
proc verilog_expression {function} {
    if {![regexp {^[A-Za-z0-9_!&|^()\s]+$} $function]} {
        error "function '$function' holds an operator that the generator does not take"
    }
    return [string map {! ~} [regsub -all {\s+} [string trim $function] " "]]
}

proc specify_condition {when} {
    if {![regexp {^[A-Za-z0-9_!&|\s]+$} $when]} {
        error "when '$when' holds an operator that the generator does not take"
    }
    return [string map {& && | ||} [regsub -all {\s+} [string trim $when] " "]]
}

# Middle entry of a 5 x 5 delay table
proc middle_delay {timing kind} {
    set tables [liberty::groups $timing $kind]
    if {[llength $tables] != 1} {
        error "[llength $tables] $kind tables in one timing group"
    }
    set rows [liberty::attribute [lindex $tables 0 1] values]
    if {[llength $rows] != 5} {
        error "a $kind table has [llength $rows] rows, not 5"
    }
    set row [split [lindex $rows 2] ,]
    if {[llength $row] != 5} {
        error "a $kind row has [llength $row] entries, not 5"
    }
    set value [string trim [lindex $row 2]]
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "'$value' in a $kind table is not a number"
    }
    return $value
}

proc module_text {library cell} {
    set found [lsearch -all -inline -index 0 [liberty::groups [lindex $library 1] cell] $cell]
    if {[llength $found] != 1} {
        error "the Liberty file holds no cell $cell"
    }
    set body [lindex $found 0 1]
    set inputs {}
    set outputs {}
    set assigns {}
    set paths {}
    foreach pin [liberty::groups $body pin] {
        lassign $pin arguments pin_body
        set name [lindex $arguments 0]
        switch -- [liberty::attribute $pin_body direction] {
            input {
                lappend inputs $name
            }
            output {
                lappend outputs $name
                set function [liberty::attribute $pin_body function]
                if {$function eq ""} {
                    error "output $name of $cell has no function"
                }
                lappend assigns "    assign $name = [verilog_expression $function];"
                foreach timing [liberty::groups $pin_body timing] {
                    set timing_body [lindex $timing 1]
                    set related [liberty::attribute $timing_body related_pin]
                    set rise [middle_delay $timing_body cell_rise]
                    set fall [middle_delay $timing_body cell_fall]
                    set when [liberty::attribute $timing_body when]
                    set path "($related => $name) = ([format %.3f $rise], [format %.3f $fall]);"
                    if {$when ne ""} {
                        set path "if ([specify_condition $when]) $path"
                    }
                    lappend paths "        $path"
                }
            }
            default {
                error "pin $name of $cell has no direction that the generator takes"
            }
        }
    }
    if {$outputs eq "" || $paths eq ""} {
        error "$cell has no output with a timing arc"
    }

    set ports [concat $outputs $inputs]
    set lines [list \
        "// $cell.v, written by char/verilog.tcl (make verilog) from the function" \
        "// and the middle delays of [file tail $::liberty_path]" \
        "" \
        "`timescale 1ns / 1ps" \
        "`celldefine" \
        "module $cell (" \
        "    [join $ports {, }]" \
        "`ifdef USE_POWER_PINS" \
        "    , VPWR, VGND, VPB, VNB" \
        "`endif" \
        ");" \
        ""]
    foreach name $outputs {
        lappend lines "    output $name;"
    }
    foreach name $inputs {
        lappend lines "    input  $name;"
    }
    lappend lines "`ifdef USE_POWER_PINS" \
        "    inout  VPWR;" "    inout  VGND;" "    inout  VPB;" "    inout  VNB;" \
        "`endif" ""
    lappend lines {*}$assigns
    lappend lines "" "    specify" {*}$paths "    endspecify" "endmodule" "`endcelldefine"
    return [join $lines \n]\n
}

if {[catch {liberty::read $liberty_path} library]} {
    puts stderr "verilog: $library"
    exit 1
}
file mkdir $folder
foreach cell $cells {
    if {[catch {module_text $library $cell} text]} {
        puts stderr "verilog: $cell: $text"
        exit 1
    }
    set path [file join $folder $cell.v]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    puts "verilog: wrote $path"
}
