#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# edge_reading.tcl   input edge rows against the edges that chose them
# ------------------------------------------------------------------------

# The figures of an edge are (t99 - t80) / (t80 - t20), the tail, and
# (t90 - t50) / (t80 - t20), the knee. A row rounds the times of its edges
# to four decimals, so the Liberty row and the deck's input give the hand
# figures to about 0.02 %. The neighbouring rows and the other edge must
# lie outside the band in one figure at least, or a row misplaced from
# them would pass. At ss the rising rows at 6000 and 12000 ns have tails
# within 0.1 % of each other, and their knees differ by 1.9 %.
set band 1.005

proc usage {} {
    puts stderr "usage: tclsh tests/edge_reading.tcl \[--root TREE\] \[--edges FOLDER\] \[--shapes FILE\] CORNER SLEW LIBERTY"
    exit 2
}

proc stop {message} {
    puts "edge_reading: $message"
    puts "edge_reading: cannot run, so nothing was checked"
    exit 1
}

set repository [file dirname [file dirname [file normalize [info script]]]]
set root $repository
set edges_folder ""
set shapes_path ""
set words {}
for {set k 0} {$k < $argc} {incr k} {
    set word [lindex $argv $k]
    if {$word in {--root --edges --shapes}} {
        incr k
        if {$k >= $argc} {
            usage
        }
        set value [file normalize [lindex $argv $k]]
        switch -- $word {
            --root   { set root $value }
            --edges  { set edges_folder $value }
            --shapes { set shapes_path $value }
        }
    } elseif {[string match -* $word]} {
        usage
    } else {
        lappend words $word
    }
}
if {[llength $words] != 3} {
    usage
}
lassign $words corner slew liberty_path
if {$edges_folder eq ""} {
    set edges_folder [file join $repository build char edge]
}

source [file join $root char lib.tcl]
source [file join $root char liberty_read.tcl]
source [file join $repository tests lib.tcl]
if {$shapes_path ne ""} {
    set char::shapes $shapes_path
}
set scratch [file join $repository build tests edge_reading \
    [expr {$root eq $repository ? $corner : "$corner.[file tail $root]"}]]

if {[catch {char::corner_info $corner} info]} {
    stop $info
}
set vdd [dict get $info vdd]
set slews [dict get $info slews]
if {![char::is_number $slew] || [set slew_index [lsearch -real $slews $slew]] < 0} {
    stop "$slew ns is not a table slew of $corner ({$slews})"
}

# ------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------

# A wrdata file with one time column and named columns: {names samples}
proc read_waves {path} {
    if {![file readable $path]} {
        stop "no waveform file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set names {}
    set samples {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {$values eq ""} {
            continue
        }
        if {$names eq ""} {
            if {[string tolower [lindex $values 0]] ne "time"} {
                stop "$path:$number: the first line names no columns: '$line'"
            }
            set names [string tolower $values]
            continue
        }
        if {[llength $values] != [llength $names]} {
            stop "$path:$number: cannot read '$line'"
        }
        foreach value $values {
            if {![char::is_number $value]} {
                stop "$path:$number: cannot read '$line'"
            }
        }
        lappend samples $values
    }
    if {[llength $samples] < 100} {
        stop "$path holds [llength $samples] samples, too few for an edge"
    }
    return [list $names $samples]
}

# Times and volts of one node's column. ngspice writes node names in
# lower case.
proc column {waves path node} {
    lassign $waves names samples
    set index [lsearch -exact $names [string tolower v($node)]]
    if {$index < 0} {
        stop "$path has no column v($node)"
    }
    return [list [lmap sample $samples {lindex $sample 0}] [lmap sample $samples {lindex $sample $index}]]
}

# First time from index start at which volts cross level in the given
# direction, between samples: {time index}
proc crossing {times volts level edge start what} {
    for {set k [expr {max($start, 1)}]} {$k < [llength $volts]} {incr k} {
        set before [lindex $volts [expr {$k - 1}]]
        set after [lindex $volts $k]
        if {$edge eq "rise" ? $before < $level && $after >= $level
                            : $before > $level && $after <= $level} {
            set time_before [lindex $times [expr {$k - 1}]]
            set time [expr {$time_before + ($level - $before) / ($after - $before)
                            * ([lindex $times $k] - $time_before)}]
            return [list $time $k]
        }
    }
    stop [format "%s never %s through %.4g V" $what [expr {$edge eq "rise" ? "rises" : "falls"}] $level]
}

# Figure of the first edge of one direction. A net that starts at the
# edge's far rail moves the other way first, so its first crossing of
# 20 % in the edge's direction is the edge, whichever ramp drives it.
proc figure {times volts edge vdd what} {
    set start 0
    set found {}
    foreach share {0.2 0.5 0.8 0.9 0.99} {
        set level [expr {($edge eq "rise" ? $share : 1.0 - $share) * $vdd}]
        lassign [crossing $times $volts $level $edge $start $what] time start
        lappend found $time
    }
    return [figures {*}$found]
}

# {tail knee} of the crossing times of 20, 50, 80, 90 and 99 %
proc figures {low middle high knee end} {
    set unit [expr {$high - $low}]
    return [list [expr {($end - $high) / $unit}] [expr {($knee - $middle) / $unit}]]
}

# ------------------------------------------------------------------------
# Edges that chose each row
# ------------------------------------------------------------------------

# chosen CORNER EDGE SLEW NAME WORST COUNT lines of the shape file: dict
# edge -> slew -> name
proc read_chosen {path corner} {
    if {![file readable $path]} {
        stop "no edge shape file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set result [dict create]
    foreach line [split $text \n] {
        set values [regexp -all -inline {\S+} $line]
        if {[lindex $values 0] eq "chosen" && [lindex $values 1] eq $corner} {
            if {[llength $values] != 7} {
                stop "$path: cannot read '$line'"
            }
            dict set result [lindex $values 2] [lindex $values 3] [lindex $values 4]
        }
    }
    return $result
}

# Edge and members lines of population.txt: {rows members}, rows as
# edge -> key -> {row pin} and members as edge -> row -> candidate -> keys
proc read_population {path corner} {
    if {![file readable $path]} {
        stop "no population file $path (make edges)"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set rows [dict create]
    set members [dict create]
    foreach line [split $text \n] {
        set values [regexp -all -inline {\S+} $line]
        if {[lindex $values 1] ne $corner} {
            continue
        }
        switch -- [lindex $values 0] {
            edge {
                lassign $values - - edge key cell pin
                dict set rows $edge $key [list [lindex $values 10] $pin]
            }
            members {
                lassign $values - - edge row candidate
                dict set members $edge $row $candidate [lrange $values 5 end]
            }
        }
    }
    return [list $rows $members]
}

# Row value of a slew as the file wrote it
proc row_key {rows slew} {
    foreach row [dict keys $rows] {
        if {[char::is_number $row] && abs($row - $slew) <= 1e-6 * $slew} {
            return $row
        }
    }
    return ""
}

# Net of the stage's path pin in char/paths/PATH.v: the one input whose
# net is the path input or a wire rather than a held port
proc stage_net {path stage} {
    set file [file join $::root char paths $path.v]
    if {![file readable $file]} {
        stop "cannot read netlist $file"
    }
    set handle [open $file]
    set text [read $handle]
    close $handle
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text " " text
    set held {}
    foreach {whole names} [regexp -all -inline {\minput\s+([^;]+);} $text] {
        foreach name [split $names ,] {
            if {[string trim $name] ne "in"} {
                lappend held [string trim $name]
            }
        }
    }
    if {![regexp "\\m(\\w+)\\s+$stage\\s*\\((\[^;\]*)\\)\\s*;" $text -> cell connections]} {
        stop "$file has no instance $stage"
    }
    if {![dict exists $library::cells $cell]} {
        stop "$file: $stage is a $cell, which is not in cells/library.tcl"
    }
    set found {}
    foreach {whole pin net} [regexp -all -inline {\.\s*(\w+)\s*\(\s*(\w*)\s*\)} $connections] {
        if {$pin in [dict get $library::cells $cell inputs] && $net ni $held} {
            lappend found $pin $net
        }
    }
    if {[llength $found] != 2} {
        stop "$file: $stage has [expr {[llength $found] / 2}] inputs off the held ports, not one"
    }
    return $found
}

# Hand figure of one edge PATH/STAGE, read from its path's waveforms
proc edge_figure {key edge} {
    lassign [split $key /] path stage
    lassign [stage_net $path $stage] pin net
    set population_pin [lindex [dict get $::population_rows $edge $key] 1]
    if {$pin ne $population_pin} {
        stop "population.txt has $key on pin $population_pin, but char/paths/$path.v on $pin"
    }
    set file [file join $::edges_folder $::corner $path waves.txt]
    if {![dict exists $::waves $file]} {
        dict set ::waves $file [read_waves $file]
    }
    lassign [column [dict get $::waves $file] $file $net] times volts
    return [figure $times $volts $edge $::vdd "$file v($net)"]
}

# ------------------------------------------------------------------------
# Liberty rows
# ------------------------------------------------------------------------

# Numbers of a Liberty list; a word that is not one stops the check
proc numbers {text context} {
    if {[catch {tests::numbers $text $context} result]} {
        stop $result
    }
    return $result
}

# normalized_driver_waveform eg_edge_EDGE: {slews shares rows}
proc liberty_waveform {body path edge} {
    set found {}
    foreach group [liberty::groups $body normalized_driver_waveform] {
        lassign $group arguments group_body
        if {[liberty::attribute $group_body driver_waveform_name] eq "eg_edge_$edge"} {
            lappend found $group
        }
    }
    if {[llength $found] != 1} {
        stop "$path holds [llength $found] normalized_driver_waveform groups eg_edge_$edge, not one"
    }
    lassign [lindex $found 0] arguments group_body
    set context "$path eg_edge_$edge"
    set template {}
    foreach group [liberty::groups $body lu_table_template] {
        if {[lindex $group 0] eq $arguments} {
            set template [lindex $group 1]
        }
    }
    foreach index {index_1 index_2} {
        set words [liberty::attribute $group_body $index]
        if {$words eq ""} {
            set words [liberty::attribute $template $index]
        }
        set $index [numbers [join $words ,] "$context $index"]
    }
    set rows [lmap row [liberty::attribute $group_body values] {numbers $row "$context values"}]
    if {[llength $rows] != [llength $index_1]} {
        stop "$context: [llength $rows] rows for [llength $index_1] slews"
    }
    foreach row $rows {
        if {[llength $row] != [llength $index_2]} {
            stop "$context: a row of [llength $row] times for [llength $index_2] shares"
        }
    }
    return [list $index_1 $index_2 $rows]
}

# Figure of the Liberty row at one slew
proc row_figure {waveform slew context} {
    lassign $waveform slews shares rows
    set index [lsearch -real $slews $slew]
    if {$index < 0} {
        stop "$context has no row at $slew ns"
    }
    set times {}
    foreach share {0.2 0.5 0.8 0.9 0.99} {
        set at [lsearch -real $shares $share]
        if {$at < 0} {
            stop "$context holds no share $share"
        }
        lappend times [lindex $rows $index $at]
    }
    return [figures {*}$times]
}

# ------------------------------------------------------------------------
# The characteriser's input
# ------------------------------------------------------------------------

# A deck of char::arc_deck at the slew and middle load, its input written
# out. A deck identical to the last one in the folder reuses its input.
proc deck_input {} {
    set load [lindex [dict get $::info loads] [expr {[llength [dict get $::info loads]] / 2}]]
    if {[catch {char::arc_deck eg_inv_1 $::corner A Y negative_unate \
                    [list [list 0.0 $::slew $load {}]]} deck]} {
        stop $deck
    }
    set deck [string map [list "\n.endc\n" \
        "\nset wr_singlescale\nset wr_vecnames\nwrdata input.txt v(in_A)\n.endc\n"] $deck]
    set folder $::scratch
    set deck_path [file join $folder deck.sp]
    set input [file join $folder input.txt]
    if {[file readable $input] && [file readable $deck_path]
            && [tests::read_text $deck_path] eq $deck} {
        return [list $input "reused from $folder"]
    }
    file delete -force $folder
    file mkdir $folder
    tests::write_text [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    tests::write_text $deck_path $deck
    set command {cd "$1" && exec ngspice -b deck.sp >ngspice.log 2>&1}
    if {[catch {exec sh -c $command sh $folder} message]} {
        stop "ngspice failed: $message (log: $folder/ngspice.log)"
    }
    return [list $input "simulated in $folder"]
}

# ------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------

set chosen [read_chosen $char::shapes $corner]
lassign [read_population [file join $edges_folder population.txt] $corner] population_rows members
set waves [dict create]

if {[catch {tests::read_liberty $liberty_path} library]} {
    stop $library
}
lassign $library library_name library_body
foreach edge {rise fall} {
    dict set waveform $edge [liberty_waveform $library_body $liberty_path $edge]
}

# Hand figure of each edge's row at the slew
foreach edge {rise fall} {
    set row [expr {[dict exists $chosen $edge] ? [row_key [dict get $chosen $edge] $slew] : ""}]
    if {$row eq ""} {
        stop "$char::shapes has no chosen line of $corner $edge at $slew ns"
    }
    set name [dict get $chosen $edge $row]
    set source "row $row"

    # A row with no edge of its own is a copy of its nearest row's choice
    if {[regexp {^as_(.+)$} $name -> copied]} {
        set row [row_key [dict get $chosen $edge] $copied]
        if {$row eq ""} {
            stop "$char::shapes: the $edge row at $slew ns copies row $copied, which has no chosen line"
        }
        set name [dict get $chosen $edge $row]
        append source ", a copy of row $row,"
    }
    if {$name in {mean middle}} {
        if {![dict exists $members $edge $row $name]} {
            stop "population.txt has no members line of $corner $edge $row $name"
        }
        set keys [dict get $members $edge $row $name]
    } else {
        set keys [list $name]
    }
    set figures {}
    set parts {}
    foreach key $keys {
        if {![dict exists $population_rows $edge $key]} {
            stop "population.txt has no $edge edge $key at $corner"
        }
        set assigned [lindex [dict get $population_rows $edge $key] 0]
        if {![char::is_number $assigned] || abs($assigned - $row) > 1e-6 * $row} {
            stop "population.txt puts the $edge edge $key in row $assigned ns, not $row ns"
        }
        set value [edge_figure $key $edge]
        lappend figures $value
        lappend parts [format "%s %.4f %.4f" $key {*}$value]
    }
    set hand {}
    foreach index {0 1} {
        set values [lmap value $figures {lindex $value $index}]
        lappend hand [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    }
    dict set hands $edge $hand
    dict set sources $edge "$source $name: [join $parts {, }]"
}

lassign [deck_input] input origin
set deck_waves [read_waves $input]
lassign [column $deck_waves $input in_A] deck_times deck_volts

puts [format "edge_reading: %s at %s ns, tail (t99 - t80) / (t80 - t20) and knee (t90 - t50) / (t80 - t20), band %.3f, deck %s" \
    $corner $slew $band $origin]
set problems 0

# Ratios of a pair of figures to the hand pair, and whether each lies in
# the band
proc ratios {value hand} {
    set result {}
    foreach one $value other $hand {
        set ratio [expr {$one / $other}]
        lappend result $ratio [expr {$ratio >= 1.0 / $::band && $ratio <= $::band}]
    }
    return $result
}

proc compare {label value hand} {
    lassign [ratios $value $hand] tail tail_in knee knee_in
    set line [format "%-14s tail %.4f knee %.4f against hand %.4f %.4f, ratios %.4f %.4f" \
        $label {*}$value {*}$hand $tail $knee]
    if {!$tail_in || !$knee_in} {
        puts [format "FAIL %s, outside %.4f to %.4f" $line [expr {1.0 / $::band}] $::band]
        return 1
    }
    puts "     $line"
    return 0
}

foreach edge {rise fall} other {fall rise} {
    set hand [dict get $hands $edge]
    puts [format "     %-14s tail %.4f knee %.4f from %s" "$edge hand" {*}$hand [dict get $sources $edge]]
    set context "$liberty_path eg_edge_$edge"
    incr problems [compare "$edge Liberty" [row_figure [dict get $waveform $edge] $slew $context] $hand]
    incr problems [compare "$edge deck" [figure $deck_times $deck_volts $edge $vdd "$input v(in_A)"] $hand]

    # Rows that a misplaced row would bring must lie outside the band
    set others {}
    foreach index [list [expr {$slew_index - 1}] [expr {$slew_index + 1}]] {
        if {$index >= 0 && $index < [llength $slews]} {
            lappend others $edge [lindex $slews $index]
        }
    }
    lappend others $other $slew
    foreach {other_edge other_slew} $others {
        set value [row_figure [dict get $waveform $other_edge] $other_slew "$liberty_path eg_edge_$other_edge"]
        lassign [ratios $value $hand] tail tail_in knee knee_in
        set line [format "%-14s tail %.4f knee %.4f, ratios %.4f %.4f to the %s hand figures" \
            "$other_edge $other_slew ns" {*}$value $tail $knee $edge]
        if {$tail_in && $knee_in} {
            puts "FAIL $line, inside the band, so a row moved from there would pass; check another slew"
            incr problems
        } else {
            puts "     $line"
        }
    }
}
puts "edge_reading: $problems problems"
exit [expr {$problems ? 1 : 0}]
