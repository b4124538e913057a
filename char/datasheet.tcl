#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# datasheet.tcl   cell datasheets and delay charts
# ------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
source [file join $here liberty_read.tcl]

namespace eval datasheet {
    variable writer          "tclsh char/datasheet.tcl through make datasheets"
    variable site            0.46
    variable ratio_limit     1.5
    variable ratio_corner    tt_025C_0v50
    variable junction_corner ss_n40C_0v50
    variable units           {time_unit 1ns leakage_power_unit 1pW capacitive_load_unit {1 pf}}
    variable palette {
        #1f77b4 #ff7f0e #2ca02c #d62728 #9467bd
        #8c564b #e377c2 #7f7f7f #bcbd22 #17becf
    }
}

proc usage {} {
    puts stderr "usage: tclsh char/datasheet.tcl --out FOLDER --lib LIBERTY... --comparison FIGURES --paths SPREAD CELL..."
    exit 2
}

proc datasheet::fail {message} {
    return -code error -errorcode {CHAR FAIL} $message
}

# ------------------------------------------------------------------------
# Number formats
# ------------------------------------------------------------------------

# Four significant digits, whole numbers from 1e4 up
proc datasheet::figure {value} {
    if {$value eq "not_switching"} {
        return "not switching"
    }
    if {$value eq "unresolved"} {
        return "unresolved"
    }
    if {abs($value) >= 1e4} {
        return [format %.0f $value]
    }
    return [format %.4g $value]
}

proc datasheet::femto {pico} {
    return [figure [expr {$pico * 1000.0}]]
}

proc datasheet::middle {values} {
    return [lindex $values [expr {([llength $values] - 1) / 2}]]
}

# Numbers of comma-separated Liberty lists
proc datasheet::numbers {words context} {
    set result {}
    foreach word [split [join $words ,] ,] {
        set word [string trim $word]
        if {![char::is_number $word]} {
            fail "$context: '$word' is not a number"
        }
        lappend result $word
    }
    return $result
}

# ------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------

# Corner of a library name or file name that ends in __CORNER
proc datasheet::corner_of {name} {
    if {[regexp {__([A-Za-z0-9_]+)$} $name -> corner] && [dict exists $corners::corners $corner]} {
        return $corner
    }
    return ""
}

proc datasheet::read_library {path} {
    variable units
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read Liberty file $path"
    }
    if {[catch {liberty::read $path} library]} {
        fail "$path: $library"
    }
    lassign $library arguments body
    set name [lindex $arguments 0]

    # Corner
    set by_name [corner_of $name]
    set by_file [corner_of [file rootname [file tail $path]]]
    if {$by_name eq "" && $by_file eq ""} {
        fail "$path: neither the library name '$name' nor the file name ends in a corner of char/corners.tcl"
    }
    if {$by_name ne "" && $by_file ne "" && $by_name ne $by_file} {
        fail "$path: the library name gives corner $by_name and the file name $by_file"
    }
    set corner [expr {$by_name ne "" ? $by_name : $by_file}]

    # Units and supply
    dict for {attribute want} $units {
        set value [liberty::attribute $body $attribute]
        if {$value ne $want} {
            fail "$path: $attribute is '$value', not '$want'"
        }
    }
    set voltage [liberty::attribute $body nom_voltage]
    if {![char::is_number $voltage] || $voltage <= 0} {
        fail "$path: nom_voltage '$voltage' is not a positive number"
    }

    set templates [dict create]
    foreach group [liberty::groups $body lu_table_template] {
        lassign $group template_arguments template
        dict set templates [lindex $template_arguments 0] $template
    }
    set cells [dict create]
    foreach group [liberty::groups $body cell] {
        lassign $group cell_arguments cell_body
        set cell [lindex $cell_arguments 0]
        if {[dict exists $cells $cell]} {
            fail "$path holds cell $cell twice"
        }
        dict set cells $cell $cell_body
    }
    return [dict create path $path name $name corner $corner voltage $voltage \
        templates $templates cells $cells]
}

# Index of a table, its own or its template's
proc datasheet::table_index {library table template_name index context} {
    set words [liberty::attribute $table $index]
    if {$words eq ""} {
        if {![dict exists $library templates $template_name]} {
            fail "$context: no $index and no lu_table_template '$template_name'"
        }
        set words [liberty::attribute [dict get $library templates $template_name] $index]
    }
    set values [numbers $words "$context $index"]
    if {[llength $values] < 3 || [llength $values] % 2 == 0} {
        fail "$context: $index holds [llength $values] values, not an odd number of at least 3"
    }
    set previous 0
    foreach value $values {
        if {$value <= $previous} {
            fail "$context: $index {$values} does not rise from above 0"
        }
        set previous $value
    }
    return $values
}

# One delay table as {index_1 index_2 rows}
proc datasheet::delay_table {library timing kind context} {
    set tables [liberty::groups $timing $kind]
    if {[llength $tables] != 1} {
        fail "$context: [llength $tables] $kind tables, not one"
    }
    lassign [lindex $tables 0] arguments table
    set context "$context $kind"
    set slews [table_index $library $table [lindex $arguments 0] index_1 $context]
    set loads [table_index $library $table [lindex $arguments 0] index_2 $context]
    set rows {}
    foreach row [liberty::attribute $table values] {
        set values [numbers [list $row] "$context values"]
        if {[llength $values] != [llength $loads]} {
            fail "$context: a row holds [llength $values] values for [llength $loads] loads"
        }
        lappend rows $values
    }
    if {[llength $rows] != [llength $slews]} {
        fail "$context: [llength $rows] rows for [llength $slews] slews"
    }
    return [list $slews $loads $rows]
}

# Everything of one cell that the datasheet prints from one Liberty file
proc datasheet::liberty_cell {library cell catalogue} {
    set path [dict get $library path]
    if {![dict exists $library cells $cell]} {
        fail "$path holds no cell $cell"
    }
    set body [dict get $library cells $cell]
    set inputs [dict get $catalogue inputs]
    set outputs [dict keys [dict get $catalogue outputs]]
    set result [dict create area [liberty::attribute $body area] pins {} functions {} \
        timing {} leakage {}]
    if {![char::is_number [dict get $result area]]} {
        fail "$path: $cell has no area"
    }

    # Pins
    foreach group [liberty::groups $body pin] {
        lassign $group arguments pin_body
        set pin [lindex $arguments 0]
        set direction [liberty::attribute $pin_body direction]
        if {$direction eq "input"} {
            if {$pin ni $inputs} {
                fail "$path: $cell input $pin is not an input in cells/library.tcl"
            }
            set capacitances {}
            foreach attribute {rise_capacitance fall_capacitance} {
                set value [liberty::attribute $pin_body $attribute]
                if {![char::is_number $value]} {
                    fail "$path: $cell pin $pin has no $attribute"
                }
                lappend capacitances $value
            }
            dict set result pins $pin $capacitances
        } elseif {$direction eq "output"} {
            if {$pin ni $outputs} {
                fail "$path: $cell output $pin is not an output in cells/library.tcl"
            }
            set function [liberty::attribute $pin_body function]
            if {$function eq ""} {
                fail "$path: $cell output $pin has no function"
            }
            set wanted [dict get $catalogue outputs $pin]
            foreach state [char::vectors $inputs] {
                if {[char::evaluate $function $inputs $state] != [char::evaluate $wanted $inputs $state]} {
                    fail "$path: $cell output $pin has function '$function', which differs from '$wanted' of cells/library.tcl at [char::when $state]"
                }
            }
            dict set result functions $pin $function
            set count 0
            foreach timing_group [liberty::groups $pin_body timing] {
                set timing [lindex $timing_group 1]
                set related [liberty::attribute $timing related_pin]
                set sense [liberty::attribute $timing timing_sense]
                set when [regsub -all {\s+} [string trim [liberty::attribute $timing when]] " "]
                if {$related ni $inputs} {
                    fail "$path: $cell output $pin has a timing group of related pin '$related', not an input"
                }
                if {$sense ni {positive_unate negative_unate non_unate}} {
                    fail "$path: $cell $related to $pin has timing_sense '$sense'"
                }
                set key [list $related $pin $sense $when]
                set context "$path: $cell $related to $pin $sense[expr {$when eq "" ? "" : " when $when"}]"
                if {[dict exists $result timing $key]} {
                    fail "$context: a second timing group"
                }
                dict set result timing $key [dict create \
                    cell_rise [delay_table $library $timing cell_rise $context] \
                    cell_fall [delay_table $library $timing cell_fall $context]]
                incr count
            }
            if {$count == 0} {
                fail "$path: $cell output $pin has no timing group"
            }
        }
    }
    foreach pin $inputs {
        if {![dict exists $result pins $pin]} {
            fail "$path: $cell has no input pin $pin"
        }
    }
    foreach pin $outputs {
        if {![dict exists $result functions $pin]} {
            fail "$path: $cell has no output pin $pin"
        }
    }

    # Leakage of every input vector
    set found [dict create]
    foreach group [liberty::groups $body leakage_power] {
        set leakage [lindex $group 1]
        set when [regsub -all {\s+} [string trim [liberty::attribute $leakage when]] " "]
        set value [liberty::attribute $leakage value]
        if {![char::is_number $value]} {
            fail "$path: $cell leakage of '$when' is '$value', not a number"
        }
        if {[dict exists $found $when]} {
            fail "$path: $cell has two leakage_power groups of '$when'"
        }
        dict set found $when $value
    }
    foreach state [char::vectors $inputs] {
        set when [char::when $state]
        if {![dict exists $found $when]} {
            fail "$path: $cell has no leakage_power group of '$when'"
        }
        dict set result leakage $when [dict get $found $when]
        dict unset found $when
    }
    if {[dict size $found] > 0} {
        fail "$path: $cell leakage_power '[lindex [dict keys $found] 0]' is not an input vector"
    }
    return $result
}

# ------------------------------------------------------------------------
# Schematic and abstract
# ------------------------------------------------------------------------

# Description from the banner and the devices, each {name model width
# length gate}
proc datasheet::read_schematic {path cell catalogue} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read schematic $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    # Continuation lines join the line that they continue
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }

    set description ""
    set ports ""
    set devices {}
    set inside 0
    set closed 0
    foreach entry $lines {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$description eq "" && [regexp "^\\*\\s+[file tail $path]\\s+(.+)$" $line -> banner]} {
            regsub {,\s*schematic\s*$} [string trim $banner] "" description
        }
        if {$head eq "" || [string index $head 0] eq "*"} {
            continue
        }
        if {!$inside} {
            if {$head eq ".subckt" && [lindex $words 1] eq $cell} {
                set inside 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {$head eq ".ends"} {
            set closed 1
            break
        }
        if {![string match x* $head] || [llength $words] < 8} {
            fail "$path:$number: cannot read '$line'"
        }
        lassign $words name drain gate source bulk model
        set parameters [dict create]
        foreach word [lrange $words 6 end] {
            if {![regexp {^([A-Za-z]+)=(\S+)$} $word -> key value]} {
                fail "$path:$number: cannot read '$word'"
            }
            dict set parameters [string tolower $key] $value
        }
        foreach key {w l} {
            if {![dict exists $parameters $key] || ![char::is_number [dict get $parameters $key]]} {
                fail "$path:$number: device $name has no numeric $key"
            }
        }
        lappend devices [list $name [string map {sky130_fd_pr__ ""} $model] \
            [dict get $parameters w] [dict get $parameters l] $gate]
    }
    if {!$inside} {
        fail "$path holds no subcircuit $cell"
    }
    if {!$closed} {
        fail "$path: subcircuit $cell has no .ENDS"
    }
    if {[llength $devices] == 0} {
        fail "$path: subcircuit $cell has no device"
    }
    foreach pin [concat [dict get $catalogue inputs] [dict keys [dict get $catalogue outputs]]] {
        if {$pin ni $ports} {
            fail "$path: subcircuit $cell has no port $pin"
        }
    }
    return [list $description $devices]
}

# Width, height, sites and area of the LEF macro
proc datasheet::read_abstract {path cell} {
    variable site
    lassign [char::lef_size $path $cell] width height number
    set sites [expr {$width / $site}]
    if {abs($sites - round($sites)) > 1e-6} {
        fail "$path:$number: width $width um is not a whole number of $site um sites"
    }
    return [dict create width $width height $height sites [expr {round($sites)}] \
        area [expr {$width * $height}]]
}

# ------------------------------------------------------------------------
# Kit comparison and whole-path spread
# ------------------------------------------------------------------------

# Words of each line, the sides that it may name, and the figure names of
# summary and ratio lines
variable datasheet::figure_words {pair 3 area 5 delay 9 energy 8 leakage 7 summary 16 ratio 15}
variable datasheet::summary_names {
    delay_mean delay_greatest energy_mean leakage_least leakage_mean leakage_greatest
}
variable datasheet::leakage_names {leakage_least leakage_mean leakage_greatest}

proc datasheet::read_lines {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $what $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} {
            continue
        }
        if {[catch {llength $line}]} {
            fail "$path:$number: cannot read '$line'"
        }
        lappend result [list $number $line]
    }
    return $result
}

proc datasheet::check_corner {where corner} {
    if {![dict exists $corners::corners $corner]} {
        fail "$where: '$corner' is not a corner of char/corners.tcl"
    }
}

proc datasheet::check_word {where what word allowed} {
    if {$word ni $allowed} {
        fail "$where: $what '$word' is not one of [join $allowed {, }]"
    }
}

proc datasheet::check_number {where what value {words {}}} {
    if {$value ni $words && ![char::is_number $value]} {
        fail "$where: $what '$value' is not a number"
    }
}

# Stores value at key, refusing a second line of the same key
proc datasheet::store {resultVar where key value} {
    upvar $resultVar result
    if {[dict exists $result {*}$key]} {
        fail "$where: a second line of [join $key { }] (first at line [dict get $result lines {*}$key])"
    }
    dict set result {*}$key $value
    dict set result lines {*}$key [lindex [split $where :] end]
}

# FIGURES of char/compare.tcl as a dict: pair CELL, area CELL SIDE,
# summary CORNER CELL SIDE, ratio CORNER CELL
proc datasheet::read_comparison {path} {
    variable figure_words
    variable summary_names
    variable leakage_names
    set result [dict create pair {} area {} summary {} ratio {} detail {} lines {}]
    foreach entry [read_lines $path "kit comparison"] {
        lassign $entry number line
        set where "$path:$number"
        set word [lindex $line 0]
        if {![dict exists $figure_words $word]} {
            fail "$where: unknown line '$line'"
        }
        set count [dict get $figure_words $word]

        # The kit's SPICE netlist is simulated for leakage only
        if {$word eq "summary" && [lindex $line 3] eq "kit_spice"} {
            set count [expr {4 + 2 * [llength $leakage_names]}]
        }
        if {[llength $line] != $count} {
            fail "$where: '$word' takes [expr {$count - 1}] words, not [expr {[llength $line] - 1}]: '$line'"
        }
        switch -- $word {
            pair {
                lassign $line -> cell kit
                store result $where [list pair $cell] $kit
            }
            area {
                lassign $line -> cell side area sites
                check_word $where side $side {own kit}
                check_number $where area $area
                check_number $where sites $sites
                store result $where [list area $cell $side] [list $area $sites]
            }
            delay {
                lassign $line -> corner cell side pin output sense edge delay
                check_corner $where $corner
                check_word $where side $side {own kit kit_spice}
                check_word $where sense $sense {positive_unate negative_unate non_unate}
                check_word $where edge $edge {rise fall}
                check_number $where delay $delay not_switching
                store result $where [list detail delay $corner $cell $side $pin $output $sense $edge] $delay
            }
            energy {
                lassign $line -> corner cell side pin output sense energy
                check_corner $where $corner
                check_word $where side $side {own kit kit_spice}
                check_word $where sense $sense {positive_unate negative_unate non_unate}
                check_number $where energy $energy unresolved
                store result $where [list detail energy $corner $cell $side $pin $output $sense] $energy
            }
            leakage {
                lassign $line -> corner cell side when power status
                check_corner $where $corner
                check_word $where side $side {own kit kit_spice}
                check_number $where leakage $power
                check_word $where status $status {resolved unresolved unconverged refused}
                store result $where [list detail leakage $corner $cell $side $when] [list $power $status]
            }
            summary - ratio {
                if {$word eq "summary"} {
                    lassign $line -> corner cell side
                    check_word $where side $side {own kit kit_spice}
                    set pairs [lrange $line 4 end]
                    set key [list summary $corner $cell $side]
                    set names [expr {$side eq "kit_spice" ? $leakage_names : $summary_names}]
                } else {
                    lassign $line -> corner cell
                    set pairs [lrange $line 3 end]
                    set key [list ratio $corner $cell]
                    set names $summary_names
                }
                check_corner $where $corner
                set values [dict create]
                foreach {name value} $pairs wanted $names {
                    if {$name ne $wanted} {
                        fail "$where: '$name' stands where $wanted is expected: '$line'"
                    }
                    check_number $where $name $value [expr {[string match delay_* $name] ? "not_switching" : "unresolved"}]
                    dict set values $name $value
                }
                store result $where $key $values
            }
        }
    }
    return $result
}

# SPREAD of tests/test_path.sh as a dict CORNER CELL -> {low high count}
proc datasheet::read_spread {path} {
    set result [dict create lines {}]
    foreach entry [read_lines $path "path error spread"] {
        lassign $entry number line
        set where "$path:$number"
        if {[lindex $line 0] ne "spread"} {
            fail "$where: unknown line '$line'"
        }
        if {[llength $line] != 6} {
            fail "$where: 'spread' takes 5 words, not [expr {[llength $line] - 1}]: '$line'"
        }
        lassign $line -> corner cell low high count
        check_corner $where $corner
        check_number $where "low error" $low
        check_number $where "high error" $high
        if {![string is integer -strict $count] || $count < 0} {
            fail "$where: count '$count' is not a whole number"
        }
        if {$low > $high} {
            fail "$where: low error $low lies above high error $high"
        }
        store result $where [list spread $corner $cell] [list $low $high $count]
    }
    return $result
}

# A figure of FIGURES that a page needs
proc datasheet::needed {comparison path key} {
    if {![dict exists $comparison {*}$key]} {
        fail "$path has no [lindex $key 0] line of [join [lrange $key 1 end] { }]"
    }
    return [dict get $comparison {*}$key]
}

# ------------------------------------------------------------------------
# reStructuredText
# ------------------------------------------------------------------------

proc datasheet::heading {text mark} {
    return [list $text [string repeat $mark [string length $text]] ""]
}

# Simple table, each row on one line
proc datasheet::table {header rows} {
    set widths [lmap column $header {string length $column}]
    foreach row $rows {
        if {[llength $row] != [llength $header]} {
            error "table row {$row} has [llength $row] cells for [llength $header] columns"
        }
        set widths [lmap width $widths text $row {expr {max($width, [string length $text])}}]
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule [table_line $widths $header] $rule]
    foreach row $rows {
        lappend lines [table_line $widths $row]
    }
    lappend lines $rule ""
    return $lines
}

proc datasheet::table_line {widths row} {
    return [string trimright [join [lmap width $widths text $row {format %-*s $width $text}] "  "]]
}

proc datasheet::arc_name {key} {
    lassign $key pin output sense when
    return "$pin to $output[expr {$when eq "" ? "" : " when $when"}]"
}

proc datasheet::article {text} {
    return [expr {[regexp -nocase {^[aeio]} $text] ? "an" : "a"}]
}

proc datasheet::series {words} {
    if {[llength $words] < 2} {
        return [join $words]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

# ------------------------------------------------------------------------
# Sections of the page
# ------------------------------------------------------------------------

proc datasheet::function_section {catalogue first} {
    set inputs [dict get $catalogue inputs]
    set outputs [dict keys [dict get $catalogue outputs]]
    set lines [heading "1. Function" -]
    lappend lines "The Liberty function of each output is given below." ""
    lappend lines {*}[table {Output Function} [lmap output $outputs {
        list $output [dict get $first functions $output]
    }]]
    lappend lines "The truth table below covers every input vector, with [lindex $inputs 0] as the most significant bit." ""
    set rows {}
    foreach state [char::vectors $inputs] {
        set row [dict values $state]
        foreach output $outputs {
            lappend row [char::evaluate [dict get $first functions $output] $inputs $state]
        }
        lappend rows $row
    }
    lappend lines {*}[table [concat $inputs $outputs] $rows]
    return $lines
}

proc datasheet::pin_section {catalogue corners cells} {
    set lines [heading "2. Pins" -]
    lappend lines "The input capacitance of each pin is given below in fF, for a rising and a falling input." ""
    set header Pin
    foreach corner $corners {
        lappend header "$corner rise" "$corner fall"
    }
    set rows {}
    foreach pin [dict get $catalogue inputs] {
        set row [list $pin]
        foreach corner $corners {
            foreach value [dict get $cells $corner pins $pin] {
                lappend row [femto $value]
            }
        }
        lappend rows $row
    }
    lappend lines {*}[table $header $rows]
    return $lines
}

proc datasheet::device_section {cell devices abstract} {
    variable site
    set lines [heading "3. Devices and area" -]
    lappend lines "The schematic cells/$cell/$cell.cdl contains the [llength $devices] transistors below, with widths and lengths in um." ""
    lappend lines {*}[table {Device Model "W (um)" "L (um)" Gate} [lmap device $devices {
        lassign $device name model width length gate
        list $name $model [figure $width] [figure $length] $gate
    }]]
    lappend lines "The size below is that of the LEF abstract cells/$cell/$cell.lef, on sites of $site um." ""
    lappend lines {*}[table {"Width (um)" "Height (um)" Sites "Area (um2)"} [list [list \
        [figure [dict get $abstract width]] [figure [dict get $abstract height]] \
        [dict get $abstract sites] [figure [dict get $abstract area]]]]]
    return $lines
}

proc datasheet::delay_section {corners cells keys} {
    set lines [heading "4. Delay" -]
    lappend lines "Each table below gives cell_rise and cell_fall in ns for every timing group at the middle input slew of its corner. The columns are the loads of the table, in fF." ""
    foreach corner $corners {
        set timing [dict get $cells $corner timing]
        lassign [dict get $timing [lindex $keys 0] cell_rise] slews loads
        set row_index [expr {([llength $slews] - 1) / 2}]
        lappend lines "At $corner the input slew is [figure [lindex $slews $row_index]] ns." ""
        set header [list Arc Sense Edge]
        foreach load $loads {
            lappend header [femto $load]
        }
        set rows {}
        foreach key $keys {
            foreach kind {cell_rise cell_fall} edge {rise fall} {
                lassign [dict get $timing $key $kind] table_slews table_loads values
                if {$table_slews ne $slews || $table_loads ne $loads} {
                    fail "$corner: [arc_name $key] $kind has another index than [arc_name [lindex $keys 0]] cell_rise"
                }
                set row [list [arc_name $key] [lindex $key 2] $edge]
                foreach value [lindex $values $row_index] {
                    lappend row [figure $value]
                }
                lappend rows $row
            }
        }
        lappend lines {*}[table $header $rows]
    }
    return $lines
}

# Ratio of the larger to the smaller middle delay of each group at the
# ratio corner; above the limit the catalogue must give a reason
proc datasheet::ratio_section {cell catalogue cells keys} {
    variable ratio_limit
    variable ratio_corner
    set timing [dict get $cells $ratio_corner timing]
    set rows {}
    set above {}
    set reported {}
    foreach key $keys {
        set middles {}
        foreach kind {cell_rise cell_fall} {
            lassign [dict get $timing $key $kind] slews loads values
            lappend middles [middle [middle $values]]
        }
        lassign $middles rise fall
        if {min($rise, $fall) <= 0} {
            fail "$ratio_corner: [arc_name $key] has a middle delay that is not positive"
        }
        set ratio [expr {max($rise, $fall) / min($rise, $fall)}]
        set slower [expr {$rise > $fall ? "rise" : "fall"}]
        lappend rows [list [arc_name $key] [lindex $key 2] [figure $rise] [figure $fall] \
            [format %.2f $ratio] $slower]
        if {$ratio > $ratio_limit} {
            lappend above [arc_name $key]
            lappend reported [format "%s (%.2f)" [arc_name $key] $ratio]
        }
    }
    if {[llength $above] > 0 && ![dict exists $catalogue ratio]} {
        fail "[series $reported] exceed a rise and fall ratio of $ratio_limit at $ratio_corner, and cells/library.tcl gives $cell no ratio reason"
    }

    lassign [dict get $timing [lindex $keys 0] cell_rise] slews loads
    set lines [heading "5. Rise and fall ratio" -]
    lappend lines "The table below gives the ratio of the larger to the smaller of cell_rise and cell_fall at the middle of the $ratio_corner table ([figure [middle $slews]] ns, [femto [middle $loads]] fF), with the delays in ns." ""
    lappend lines {*}[table {Arc Sense cell_rise cell_fall Ratio Slower} $rows]
    if {[llength $above] == 0} {
        lappend lines "Every timing group lies within a ratio of $ratio_limit." ""
    } else {
        set verb [expr {[llength $above] == 1 ? "exceeds" : "exceed"}]
        lappend lines "[series $above] $verb $ratio_limit, for the reason given in cells/library.tcl." ""
        lappend lines "   [dict get $catalogue ratio]" ""
    }
    return $lines
}

# Least and greatest resolved vector of one corner
proc datasheet::leakage_marks {library leakage} {
    set voltage [dict get $library voltage]
    set marks [dict create]
    set least ""
    set greatest ""
    dict for {when value} $leakage {
        if {[char::leakage_status [expr {$value * 1e-12 / $voltage}]] eq "unresolved"} {
            dict set marks $when "below resolution"
            continue
        }
        dict set marks $when ""
        if {$least eq "" || $value < [dict get $leakage $least]} {
            set least $when
        }
        if {$greatest eq "" || $value > [dict get $leakage $greatest]} {
            set greatest $when
        }
    }
    if {$least ne ""} {
        dict set marks $least least
        dict set marks $greatest [expr {$least eq $greatest ? "least and greatest" : "greatest"}]
    }
    return $marks
}

proc datasheet::leakage_section {corners libraries cells} {
    set voltages [lsort -unique -real [lmap corner $corners {dict get $libraries $corner voltage}]]
    set supply [series [lmap voltage $voltages {format "%s V" [figure $voltage]}]]
    set lines [heading "6. Leakage" -]
    lappend lines "The leakage of each input vector is given below in pW, with the supply current at $supply in fA. The least and greatest vectors of each corner are marked. A current below [figure [expr {$char::resolved * 1e15}]] fA lies under the resolution of the supply reading, so it is marked as such and is not ranked." ""
    foreach corner $corners {
        set library [dict get $libraries $corner]
        set leakage [dict get $cells $corner leakage]
        set marks [leakage_marks $library $leakage]
        set rows {}
        dict for {when value} $leakage {
            lappend rows [list $when [figure $value] \
                [figure [expr {$value / [dict get $library voltage] * 1000.0}]] [dict get $marks $when]]
        }
        if {[lsearch -glob [dict values $marks] "*least*"] < 0} {
            lappend lines "At $corner every vector lies below the resolution, so none is ranked." ""
        } else {
            lappend lines "The vectors at $corner are given below." ""
        }
        lappend lines {*}[table {Vector "Leakage (pW)" "Supply current (fA)" Mark} $rows]
    }
    return $lines
}

# A leakage figure of FIGURES, marked below the supply reading's resolution
proc datasheet::leakage_figure {value voltage} {
    if {$value in {not_switching unresolved}} {
        return [figure $value]
    }
    if {[char::leakage_status [expr {$value * 1e-12 / $voltage}]] eq "unresolved"} {
        return "[figure $value] (below resolution)"
    }
    return [figure $value]
}

proc datasheet::comparison_section {cell corners libraries comparison path} {
    variable junction_corner
    set kit [needed $comparison $path [list pair $cell]]
    set wanted [dict get $library::cells $cell kit]
    if {$kit ne $wanted} {
        fail "$path:[dict get $comparison lines pair $cell]: pair names $kit for $cell, but cells/library.tcl names $wanted"
    }
    set own_area [needed $comparison $path [list area $cell own]]
    set kit_area [needed $comparison $path [list area $cell kit]]

    set arcs {}
    dict for {corner cells} [dict get $comparison detail delay] {
        if {[dict exists $cells $cell own]} {
            dict for {pin outputs} [dict get $cells $cell own] {
                foreach output [dict keys $outputs] {
                    if {"$pin to $output" ni $arcs} {
                        lappend arcs "$pin to $output"
                    }
                }
            }
        }
    }
    if {$arcs eq ""} {
        fail "$path gives no delay of $cell"
    }
    set lines [heading "7. Comparison with $kit" -]
    lappend lines "Both cells are extracted by signoff extract and simulated alike. The delay is that of [join $arcs { and }] in a chain of the same cell at a fanout of four, over both edges, and the energy is drawn per transition by the driving cell. A figure marked unresolved rests on a leakage state below the resolution of the supply reading, or on an operating point of the extracted kit cell that did not converge or moved with gmin (doc/kit_comparison.rst). Their areas are given below." ""
    lappend lines {*}[table {Cell Sites "Area (um2)"} [list \
        [list $cell [figure [lindex $own_area 1]] [figure [lindex $own_area 0]]] \
        [list $kit [figure [lindex $kit_area 1]] [figure [lindex $kit_area 0]]]]]

    set labels {
        delay_mean       "Mean delay (ns)"
        delay_greatest   "Greatest delay (ns)"
        energy_mean      "Mean energy (fJ)"
        leakage_least    "Least leakage (pW)"
        leakage_mean     "Mean leakage (pW)"
        leakage_greatest "Greatest leakage (pW)"
    }
    foreach corner $corners {
        set voltage [dict get $libraries $corner voltage]
        set own [needed $comparison $path [list summary $corner $cell own]]
        set other [needed $comparison $path [list summary $corner $cell kit]]
        set ratios [needed $comparison $path [list ratio $corner $cell]]
        set rows {}
        dict for {name label} $labels {
            if {[string match leakage_* $name]} {
                lappend rows [list $label [leakage_figure [dict get $own $name] $voltage] \
                    [leakage_figure [dict get $other $name] $voltage] [figure [dict get $ratios $name]]]
            } else {
                lappend rows [list $label [figure [dict get $own $name]] [figure [dict get $other $name]] \
                    [figure [dict get $ratios $name]]]
            }
        }
        lappend lines "The figures of both cells at $corner and their ratio (own over kit) are given below." ""
        lappend lines {*}[table [list Figure $cell $kit Ratio] $rows]
    }

    lappend lines "The mean leakage of the kit's own SPICE netlist is given below for reference." ""
    set rows {}
    foreach corner $corners {
        set spice [needed $comparison $path [list summary $corner $cell kit_spice]]
        set note [expr {$corner eq $junction_corner ? "junction default of the model" : ""}]
        lappend rows [list $corner [leakage_figure [dict get $spice leakage_mean] \
            [dict get $libraries $corner voltage]] $note]
    }
    lappend lines {*}[table {Corner "Mean leakage (pW)" Note} $rows]
    if {$junction_corner in $corners} {
        lappend lines "At $junction_corner the figure of the kit's SPICE netlist is the junction leakage that the model gives by default, because the netlist gives no junction areas. It is printed for that reason only and is not compared." ""
    }
    return $lines
}

proc datasheet::path_section {cell corners spread} {
    set lines [heading "8. Whole-path error" -]
    lappend lines "tests/test_path.sh times whole paths with OpenSTA on the Liberty files and with ngspice on the extracted netlists. The spread of the stage errors of this cell (OpenSTA against ngspice, per stage edge) is given below in %." ""
    set rows {}
    foreach corner $corners {
        if {[dict exists $spread spread $corner $cell]} {
            lassign [dict get $spread spread $corner $cell] low high count
            lappend rows [list $corner [format "%+.1f to %+.1f" $low $high] $count]
        } else {
            lappend rows [list $corner "no stage of the whole-path test" 0]
        }
    }
    lappend lines {*}[table {Corner "Stage error (%)" "Stage edges"} $rows]
    return $lines
}

# ------------------------------------------------------------------------
# Chart
# ------------------------------------------------------------------------

proc datasheet::escape {text} {
    return [string map {& &amp; < &lt; > &gt; \" &quot;} $text]
}

# Tick values from 0 to above top, at 1, 2 or 5 times a power of ten
proc datasheet::ticks {top} {
    set raw [expr {$top / 5.0}]
    set magnitude [expr {pow(10, floor(log10($raw)))}]
    foreach factor {1 2 5 10} {
        set step [expr {$factor * $magnitude}]
        if {$raw <= $step * (1 + 1e-9)} {
            break
        }
    }
    set count [expr {int(ceil($top / $step - 1e-9))}]
    set result {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend result [expr {$k * $step}]
    }
    return $result
}

proc datasheet::point {value} {
    return [format %.2f $value]
}

proc datasheet::chart {cell corners cells keys} {
    variable writer
    variable palette
    set plot_width  360
    set plot_height 240
    set left        80
    set gap         110
    set top         76
    set width [expr {$left + [llength $corners] * $plot_width + ([llength $corners] - 1) * $gap + 30}]
    set legend_top [expr {$top + $plot_height + 64}]
    set legend_rows [expr {([llength $keys] + 1) / 2 + 1}]
    set height [expr {$legend_top + $legend_rows * 18 + 12}]

    set lines [list \
        {<?xml version="1.0" encoding="UTF-8" standalone="no"?>} \
        "<!-- $cell.svg, written by $writer; do not edit -->" \
        "<svg xmlns=\"http://www.w3.org/2000/svg\" version=\"1.1\" width=\"$width\" height=\"$height\" viewBox=\"0 0 $width $height\" font-family=\"sans-serif\" font-size=\"12\">" \
        "<rect x=\"0\" y=\"0\" width=\"$width\" height=\"$height\" fill=\"white\"/>" \
        "<text x=\"[point [expr {$width / 2.0}]]\" y=\"24\" text-anchor=\"middle\" font-size=\"15\">$cell delay against load at the middle input slew</text>"]

    # Panels
    set index 0
    foreach corner $corners {
        set x0 [expr {$left + $index * ($plot_width + $gap)}]
        set y0 $top
        set timing [dict get $cells $corner timing]
        lassign [dict get $timing [lindex $keys 0] cell_rise] slews loads
        set row_index [expr {([llength $slews] - 1) / 2}]
        set greatest 0.0
        foreach key $keys {
            foreach kind {cell_rise cell_fall} {
                foreach value [lindex [dict get $timing $key $kind] 2 $row_index] {
                    set greatest [expr {max($greatest, $value)}]
                }
            }
        }
        if {$greatest <= 0} {
            fail "$corner: no delay above 0 to chart"
        }
        set yticks [ticks $greatest]
        set ytop [lindex $yticks end]
        set low [expr {log([lindex $loads 0])}]
        set span [expr {log([lindex $loads end]) - $low}]

        lappend lines "<g>"
        lappend lines "<text x=\"[point [expr {$x0 + $plot_width / 2.0}]]\" y=\"[expr {$y0 - 14}]\" text-anchor=\"middle\" font-size=\"13\">$corner, input slew [figure [lindex $slews $row_index]] ns</text>"
        foreach tick $yticks {
            set y [point [expr {$y0 + $plot_height - $tick / $ytop * $plot_height}]]
            lappend lines "<line x1=\"$x0\" y1=\"$y\" x2=\"[expr {$x0 + $plot_width}]\" y2=\"$y\" stroke=\"#dddddd\"/>"
            lappend lines "<text x=\"[expr {$x0 - 6}]\" y=\"[point [expr {$y + 4}]]\" text-anchor=\"end\">[figure $tick]</text>"
        }
        foreach load $loads {
            set x [point [expr {$x0 + (log($load) - $low) / $span * $plot_width}]]
            lappend lines "<line x1=\"$x\" y1=\"$y0\" x2=\"$x\" y2=\"[expr {$y0 + $plot_height}]\" stroke=\"#dddddd\"/>"
            lappend lines "<text x=\"$x\" y=\"[expr {$y0 + $plot_height + 16}]\" text-anchor=\"middle\">[femto $load]</text>"
        }
        lappend lines "<rect x=\"$x0\" y=\"$y0\" width=\"$plot_width\" height=\"$plot_height\" fill=\"none\" stroke=\"black\"/>"
        lappend lines "<text x=\"[point [expr {$x0 + $plot_width / 2.0}]]\" y=\"[expr {$y0 + $plot_height + 36}]\" text-anchor=\"middle\">Load (fF, log scale)</text>"
        set label_x [expr {$x0 - 56}]
        set label_y [point [expr {$y0 + $plot_height / 2.0}]]
        lappend lines "<text transform=\"translate($label_x $label_y) rotate(-90)\" text-anchor=\"middle\">Delay (ns)</text>"

        # Curves
        set colour_index 0
        foreach key $keys {
            set colour [lindex $palette [expr {$colour_index % [llength $palette]}]]
            foreach kind {cell_rise cell_fall} dash {"" { stroke-dasharray="6 4"}} {
                set points {}
                set marks {}
                foreach load $loads value [lindex [dict get $timing $key $kind] 2 $row_index] {
                    set x [point [expr {$x0 + (log($load) - $low) / $span * $plot_width}]]
                    set y [point [expr {$y0 + $plot_height - $value / $ytop * $plot_height}]]
                    lappend points "$x,$y"
                    lappend marks "<circle cx=\"$x\" cy=\"$y\" r=\"2.5\" fill=\"$colour\"/>"
                }
                lappend lines "<polyline fill=\"none\" stroke=\"$colour\" stroke-width=\"1.5\"$dash points=\"[join $points { }]\"/>"
                lappend lines {*}$marks
            }
            incr colour_index
        }
        lappend lines "</g>"
        incr index
    }

    # Legend
    set column_width [expr {($width - $left) / 2}]
    set y $legend_top
    lappend lines "<g>"
    foreach label {"rise (cell_rise)" "fall (cell_fall)"} dash {"" { stroke-dasharray="6 4"}} column {0 1} {
        set x [expr {$left + $column * $column_width}]
        lappend lines "<line x1=\"$x\" y1=\"$y\" x2=\"[expr {$x + 28}]\" y2=\"$y\" stroke=\"black\" stroke-width=\"1.5\"$dash/>"
        lappend lines "<text x=\"[expr {$x + 36}]\" y=\"[expr {$y + 4}]\">$label</text>"
    }
    set colour_index 0
    foreach key $keys {
        set colour [lindex $palette [expr {$colour_index % [llength $palette]}]]
        set x [expr {$left + ($colour_index % 2) * $column_width}]
        set y [expr {$legend_top + 18 * (1 + $colour_index / 2)}]
        lappend lines "<line x1=\"$x\" y1=\"$y\" x2=\"[expr {$x + 28}]\" y2=\"$y\" stroke=\"$colour\" stroke-width=\"3\"/>"
        lappend lines "<text x=\"[expr {$x + 36}]\" y=\"[expr {$y + 4}]\">[escape "[arc_name $key] ([lindex $key 2])"]</text>"
        incr colour_index
    }
    lappend lines "</g>" "</svg>"
    return [join $lines \n]\n
}

# ------------------------------------------------------------------------
# Page
# ------------------------------------------------------------------------

# Both files of one cell as {page chart}
proc datasheet::build {cell inputs} {
    variable writer
    set catalogue [char::cell_info $cell]
    set corners [dict get $inputs corners]
    set libraries [dict get $inputs libraries]

    # Views
    set cells [dict create]
    foreach corner $corners {
        dict set cells $corner [liberty_cell [dict get $libraries $corner] $cell $catalogue]
    }
    set first [dict get $cells [lindex $corners 0]]
    set keys [dict keys [dict get $first timing]]
    foreach corner [lrange $corners 1 end] {
        set other [dict keys [dict get $cells $corner timing]]
        if {[lsort $other] ne [lsort $keys]} {
            fail "$cell has timing groups {[lmap key $other {arc_name $key}]} at $corner but {[lmap key $keys {arc_name $key}]} at [lindex $corners 0]"
        }
    }
    set root $char::root
    lassign [read_schematic [file join $root cells $cell $cell.cdl] $cell $catalogue] description devices
    set abstract [read_abstract [file join $root cells $cell $cell.lef] $cell]
    foreach corner $corners {
        set area [dict get $cells $corner area]
        if {abs($area - [dict get $abstract area]) > 1e-3} {
            fail "[dict get $libraries $corner path]: $cell area $area um2 differs from [figure [dict get $abstract area]] um2 of cells/$cell/$cell.lef"
        }
    }

    # Opening
    set sources [lmap corner $corners {file tail [dict get $libraries $corner path]}]
    lappend sources [file tail [dict get $inputs comparison_path]] [file tail [dict get $inputs spread_path]]
    set lines [list \
        ".. $cell.rst, written by $writer; do not edit." \
        ".. From [join $sources {, }]," \
        ".. cells/library.tcl, cells/$cell/$cell.cdl and cells/$cell/$cell.lef." \
        ""]
    lappend lines {*}[heading $cell =]
    set library_name [dict get $libraries [lindex $corners 0] name]
    regexp {^(.*?)__} $library_name -> library_name
    set what [expr {$description eq "" ? "cell" : $description}]
    set voltages [lsort -unique -real [lmap corner $corners {dict get $libraries $corner voltage}]]
    lappend lines "$cell is [article $what] $what of $library_name for a supply of [series [lmap voltage $voltages {figure $voltage}]] V. Its nearest kit cell is [dict get $catalogue kit]. Its characterised figures are given at [series $corners], the corners of the Liberty files." ""

    lappend lines {*}[function_section $catalogue $first]
    lappend lines {*}[pin_section $catalogue $corners $cells]
    lappend lines {*}[device_section $cell $devices $abstract]
    lappend lines {*}[delay_section $corners $cells $keys]
    lappend lines {*}[ratio_section $cell $catalogue $cells $keys]
    lappend lines {*}[leakage_section $corners $libraries $cells]
    lappend lines {*}[comparison_section $cell $corners $libraries \
        [dict get $inputs comparison] [dict get $inputs comparison_path]]
    lappend lines {*}[path_section $cell $corners [dict get $inputs spread]]
    lappend lines {*}[heading "9. Delay chart" -]
    lappend lines "The chart below plots cell_rise (solid) and cell_fall (dashed) of every timing group against load, at the middle input slew of each corner." ""
    lappend lines ".. image:: $cell.svg" "   :alt: $cell delay against load"
    set page [join $lines \n]\n
    return [list $page [chart $cell $corners $cells $keys]]
}

proc datasheet::write_file {path text} {
    set partial $path.partial
    set handle [open $partial w]
    fconfigure $handle -translation lf -encoding utf-8
    puts -nonewline $handle $text
    close $handle
    file rename -force $partial $path
}

# ------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------

proc datasheet::arguments {words} {
    set result [dict create libs {} cells {}]
    for {set k 0} {$k < [llength $words]} {incr k} {
        set word [lindex $words $k]
        switch -- $word {
            --out - --comparison - --paths - --lib {
                incr k
                if {$k >= [llength $words]} {
                    usage
                }
                set value [lindex $words $k]
                if {$word eq "--lib"} {
                    dict lappend result libs $value
                } elseif {[dict exists $result $word]} {
                    usage
                } else {
                    dict set result $word $value
                }
            }
            default {
                if {[string match -* $word]} {
                    usage
                }
                dict lappend result cells $word
            }
        }
    }
    foreach option {--out --comparison --paths} {
        if {![dict exists $result $option]} {
            usage
        }
    }
    if {[llength [dict get $result libs]] == 0 || [llength [dict get $result cells]] == 0} {
        usage
    }
    return $result
}

proc datasheet::inputs {options} {
    variable ratio_corner
    foreach cell [dict get $options cells] {
        char::cell_info $cell
    }
    if {[llength [lsort -unique [dict get $options cells]]] != [llength [dict get $options cells]]} {
        fail "a cell is named twice"
    }

    # Liberty files in the order of char/corners.tcl
    set libraries [dict create]
    foreach path [dict get $options libs] {
        set library [read_library $path]
        set corner [dict get $library corner]
        if {[dict exists $libraries $corner]} {
            fail "$path and [dict get $libraries $corner path] are both of corner $corner"
        }
        dict set libraries $corner $library
    }
    set corners {}
    foreach corner [dict keys $corners::corners] {
        if {[dict exists $libraries $corner]} {
            lappend corners $corner
        }
    }
    if {$ratio_corner ni $corners} {
        fail "no Liberty file of $ratio_corner, the corner of the rise and fall ratio"
    }

    set comparison_path [dict get $options --comparison]
    set spread_path [dict get $options --paths]
    return [dict create corners $corners libraries $libraries \
        comparison [read_comparison $comparison_path] comparison_path $comparison_path \
        spread [read_spread $spread_path] spread_path $spread_path]
}

set options [datasheet::arguments $argv]
if {[catch {datasheet::inputs $options} inputs details]} {
    puts stderr "datasheet: [char::reason $inputs $details]"
    exit 1
}
set folder [dict get $options --out]
if {[catch {file mkdir $folder} message]} {
    puts stderr "datasheet: cannot make $folder: $message"
    exit 1
}

# A failed cell leaves neither file, old or new
set status 0
foreach cell [dict get $options cells] {
    set page_path [file join $folder $cell.rst]
    set chart_path [file join $folder $cell.svg]
    if {[catch {datasheet::build $cell $inputs} built details]} {
        puts stderr "datasheet: $cell: [char::reason $built $details]"
        file delete $page_path $chart_path
        set status 1
        continue
    }
    lassign $built page chart
    datasheet::write_file $page_path $page
    datasheet::write_file $chart_path $chart
    puts "datasheet: wrote $page_path and $chart_path"
}
exit $status
