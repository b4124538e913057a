# ------------------------------------------------------------------------
# sweep_list.tcl   PCell sweep list reader and schematic writer
# ------------------------------------------------------------------------

source [file join [file dirname [info script]] .. pcells eg.tcl]

namespace eval sweep {
    variable fields  {name device w l fingers contacts body drain}
    variable bodies  {ring strip strip_met1}
    variable drains  {li1-met1 met1-met2 li1-met2}
}

# ------------------------------------------------------------------------
# List file
# ------------------------------------------------------------------------

proc sweep::read {path} {
    variable fields
    if {![file isfile $path]} {
        error "pcell_sweep: no instance list $path"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle

    set instances {}
    set names {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} {
            continue
        }
        set where "$path line $number"
        if {[catch {llength $line} count] || $count != [llength $fields]} {
            error "pcell_sweep: $where has not the [llength $fields] fields '$fields': '$line'"
        }
        set instance [dict create]
        foreach key $fields value $line {
            dict set instance $key $value
        }
        check $instance $where
        if {[dict get $instance name] in $names} {
            error "pcell_sweep: $where repeats the name [dict get $instance name]"
        }
        lappend names [dict get $instance name]
        dict set instance columns [columns $instance]
        lappend instances $instance
    }
    if {![llength $instances]} {
        error "pcell_sweep: $path lists no instance"
    }
    return $instances
}

proc sweep::check {instance where} {
    variable bodies
    variable drains
    dict with instance {}

    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        error "pcell_sweep: $where: name '$name' is not lower-case letters, digits and _"
    }
    if {![dict exists $eg::devices $device]} {
        error "pcell_sweep: $where: unknown device '$device'"
    }
    foreach key {w l} {
        if {![string is double -strict [set $key]]} {
            error "pcell_sweep: $where: $key '[set $key]' is not a length in um"
        }
    }
    # eg::fet snaps to the grid, so an off-grid size would draw another
    # device than the schematic names
    foreach {key text} {w width l length} {
        set steps [expr {[set $key] / $eg::rule::grid}]
        if {abs($steps - round($steps)) > 1e-6} {
            error "pcell_sweep: $where: $text [set $key] um is off the $eg::rule::grid um grid"
        }
    }
    if {$w < $eg::rule::min_w - 1e-9} {
        error "pcell_sweep: $where: width $w um is under the least modelled width $eg::rule::min_w um"
    }
    if {$l < $eg::rule::min_l - 1e-9} {
        error "pcell_sweep: $where: length $l um is under $eg::rule::min_l um"
    }
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "pcell_sweep: $where: fingers '$fingers' is not a whole number of at least 1"
    }
    if {$contacts ni {both source drain}} {
        foreach column [split $contacts ,] {
            if {![string is integer -strict $column] || $column < 0 || $column > $fingers} {
                error "pcell_sweep: $where: contacts '$contacts' is not both, source, drain or columns 0 to $fingers"
            }
        }
    }
    if {$body ni $bodies} {
        error "pcell_sweep: $where: body '$body' is not one of $bodies"
    }
    if {$drain ni $drains} {
        error "pcell_sweep: $where: drain '$drain' is not one of $drains"
    }
}

# ------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------

# Contacted columns take the net of their side, as eg::fet names them.
# A column with no contact is a floating node of its own.
proc sweep::columns {instance} {
    set fingers [dict get $instance fingers]
    set contacts [dict get $instance contacts]
    switch -- $contacts {
        both    {set start 0; set step 1}
        source  {set start 0; set step 2}
        drain   {set start 1; set step 2}
        default {set start -1}
    }
    if {$start < 0} {
        set wanted [split $contacts ,]
    } else {
        set wanted {}
        for {set k $start} {$k <= $fingers} {incr k $step} {
            lappend wanted $k
        }
    }
    set nets {}
    for {set k 0} {$k <= $fingers} {incr k} {
        if {$k ni $wanted} {
            lappend nets n$k
        } elseif {$k % 2} {
            lappend nets D
        } else {
            lappend nets S
        }
    }
    return $nets
}

proc sweep::eg_contacts {instance} {
    set contacts [dict get $instance contacts]
    if {$contacts in {both source drain}} {
        return $contacts
    }
    return [split $contacts ,]
}

proc sweep::ports {instance} {
    set nets [dict get $instance columns]
    set ports {}
    if {"D" in $nets} {lappend ports D}
    lappend ports G
    if {"S" in $nets} {lappend ports S}
    lappend ports B
    return $ports
}

proc sweep::body_kind {instance} {
    if {[string match nfet* [dict get $instance device]]} {
        return substrate
    }
    return well
}

# ------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------

proc sweep::cdl {instance source} {
    dict with instance {}
    set lines [list \
        "* $name.cdl, written by tests/sweep_build.tcl from $source, not from the layout" \
        "" \
        ".SUBCKT $name [ports $instance]"]
    for {set k 0} {$k < $fingers} {incr k} {
        set left  [lindex $columns $k]
        set right [lindex $columns [expr {$k + 1}]]
        lappend lines [format "XM%d %s G %s B sky130_fd_pr__%s w=%s l=%s" \
            $k $left $right $device $w $l]
    }
    lappend lines ".ENDS" ""
    return [join $lines \n]
}
