# ------------------------------------------------------------------------
# pin_access.tcl   router access to every signal pin
# ------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cells library.tcl]

namespace eval access {
    variable root $::root
    variable orients {R0 MX}
    variable least_offsets 4
    variable seconds 300
}

# ------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------

proc access::platform {} {
    set flow [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
    set dir [file join $flow platforms sky130hd]
    set tech [file join $dir lef sky130_fd_sc_hd.tlef]
    set tracks [file join $dir make_tracks.tcl]
    foreach path [list $tech $tracks] {
        if {![file readable $path]} {
            error "no platform file $path"
        }
    }
    return [list $tech $tracks]
}

proc access::lefs {dir cells} {
    set paths {}
    foreach cell $cells {
        set path [file join $dir $cell.lef]
        if {![file readable $path]} {
            error "no LEF for $cell: cannot read $path"
        }
        lappend paths $path
    }
    return $paths
}

# Signal pins of a catalogue cell: its inputs, then its outputs
proc access::pins {cell} {
    if {![dict exists $library::cells $cell]} {
        error "$cell is not in the cell catalogue"
    }
    set entry [dict get $library::cells $cell]
    return [concat [dict get $entry inputs] [dict keys [dict get $entry outputs]]]
}

# ------------------------------------------------------------------------
# One placement
# ------------------------------------------------------------------------

# Reads the lines of one run into a dict of cell/pin to access points. A
# run that stopped, a line that cannot be read, a cell that was not placed
# and a pin missing from the run or from the catalogue all fail.
proc access::parse {output cells orient offset} {
    set counts [dict create]
    set placed {}
    set done 0
    foreach line [split $output \n] {
        if {![string match "pin_access_run: *" $line]} {
            continue
        }
        set words [lrange [split [string trim $line]] 1 end]
        switch -- [lindex $words 0] {
            placed {
                lappend placed [lindex $words 1]
            }
            count {
                if {[llength $words] != 4 || ![string is integer -strict [lindex $words 3]]} {
                    error "unreadable line '$line'"
                }
                dict set counts [lindex $words 1]/[lindex $words 2] [lindex $words 3]
            }
            done {
                if {$words ne [list done $orient $offset]} {
                    error "unreadable line '$line'"
                }
                set done 1
            }
            error {
                error "the run stopped: [join [lrange $words 1 end]]"
            }
            default {
                error "unreadable line '$line'"
            }
        }
    }
    if {!$done} {
        set last [lrange [split [string trim $output] \n] end-2 end]
        error "the run in $orient at site offset $offset did not complete: [join $last { / }]"
    }
    foreach cell $cells {
        if {$cell ni $placed} {
            error "cell $cell is missing from the array"
        }
        set want [lsort [access::pins $cell]]
        set got {}
        dict for {key count} $counts {
            lassign [split $key /] owner pin
            if {$owner eq $cell} {
                lappend got $pin
            }
        }
        if {[lsort $got] ne $want} {
            error "cell $cell has signal pins '[lsort $got]' in its LEF and '$want' in the catalogue"
        }
    }
    return $counts
}

proc access::run {lefs cells orient offset} {
    variable root
    variable seconds
    lassign [access::platform] tech tracks
    if {[auto_execok openroad] eq ""} {
        error "openroad is not on PATH"
    }
    set env [list EG_PA_TECH=$tech EG_PA_TRACKS=$tracks EG_PA_LEFS=[join $lefs] \
        EG_PA_CELLS=[join $cells] EG_PA_ORIENT=$orient EG_PA_OFFSET=$offset]
    set script [file join $root tests pin_access_run.tcl]
    catch {exec env {*}$env timeout $seconds openroad -no_init -no_splash -exit \
        $script </dev/null 2>@1} output
    return [access::parse $output $cells $orient $offset]
}

# ------------------------------------------------------------------------
# Placements
# ------------------------------------------------------------------------

# Least access points of each pin over the placements so far
proc access::least {least counts} {
    dict for {key count} $counts {
        if {![dict exists $least $key] || $count < [dict get $least $key]} {
            dict set least $key $count
        }
    }
    return $least
}

proc access::main {arguments} {
    variable root
    variable orients
    variable least_offsets
    set lef_dir [file join $root build lef]
    set offsets 6
    set cells {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -glob -- $word {
            --lef-dir {set arguments [lassign $arguments lef_dir]}
            --offsets {set arguments [lassign $arguments offsets]}
            -*        {error "unknown option '$word'"}
            default   {lappend cells $word}
        }
    }
    if {![string is integer -strict $offsets] || $offsets < $least_offsets} {
        error "--offsets '$offsets' is under the $least_offsets site offsets that the test needs"
    }
    if {$cells eq ""} {
        set cells [dict keys $library::cells]
    }
    foreach cell $cells {
        access::pins $cell
    }
    set lefs [access::lefs $lef_dir $cells]

    set least [dict create]
    set blocked [dict create]
    foreach orient $orients {
        for {set offset 0} {$offset < $offsets} {incr offset} {
            set counts [access::run $lefs $cells $orient $offset]
            dict for {key count} $counts {
                if {$count == 0} {
                    dict lappend blocked $key "$orient +$offset"
                }
            }
            set least [access::least $least $counts]
        }
    }

    set placements [expr {[llength $orients] * $offsets}]
    foreach cell $cells {
        foreach pin [access::pins $cell] {
            puts [format "pin_access: %-12s %-4s least %2d access points over %d placements" \
                $cell $pin [dict get $least $cell/$pin] $placements]
        }
    }
    dict for {key places} $blocked {
        puts "pin_access: $key has no access point in [llength $places] of $placements\
            placements ([join $places {, }])"
    }
    set without [dict size [dict filter $least value 0]]
    puts "pin_access: [llength $cells] cells, [dict size $least] pins,\
        $placements placements, $without pins without access"
    return [expr {$without > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {access::main $argv} status]} {
        puts "pin_access: $status"
        exit 1
    }
    exit $status
}
