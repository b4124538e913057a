# ------------------------------------------------------------------------
# pin_access_run.tcl   OpenROAD pin access of one placement
# ------------------------------------------------------------------------

# openroad passes no arguments to its script, so tests/pin_access.tcl
# gives the placement in EG_PA_* variables of the environment.

proc say {args} {
    puts "pin_access_run: [join $args]"
}

proc stop {message} {
    say error $message
    exit 1
}

foreach name {EG_PA_TECH EG_PA_TRACKS EG_PA_LEFS EG_PA_CELLS EG_PA_ORIENT EG_PA_OFFSET} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        stop "$name is not set"
    }
}
set orient $::env(EG_PA_ORIENT)
set offset $::env(EG_PA_OFFSET)
if {$orient ni {R0 MX}} {
    stop "orientation '$orient' is not R0 or MX"
}
if {![string is integer -strict $offset] || $offset < 0} {
    stop "site offset '$offset' is not a whole number"
}

# ------------------------------------------------------------------------
# Technology, tracks and cells
# ------------------------------------------------------------------------

foreach path [concat [list $::env(EG_PA_TECH) $::env(EG_PA_TRACKS)] $::env(EG_PA_LEFS)] {
    if {![file readable $path]} {
        stop "cannot read $path"
    }
}
read_lef $::env(EG_PA_TECH)
foreach path $::env(EG_PA_LEFS) {
    read_lef $path
}

set db   [ord::get_db]
set tech [$db getTech]
set site NULL
foreach lib [$db getLibs] {
    set found [$lib findSite unithd]
    if {$found ne "NULL"} {
        set site $found
    }
}
if {$site eq "NULL"} {
    stop "the technology LEF has no site unithd"
}
set site_width [$site getWidth]
set row_height [$site getHeight]

# ------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------

# Each cell gets a row of its own, with an empty row between, and two
# copies 17 sites apart or a multiple of that. 17 sites are a whole number
# of met1 pitches, so both copies see the same tracks, and each pin's net
# joins the two copies, because pin_access skips a net with one terminal.
set period 17
set chip  [odb::dbChip_create $db $tech]
set block [odb::dbBlock_create $chip eg_pin_access]
set widest 0
foreach cell $::env(EG_PA_CELLS) {
    set master [$db findMaster $cell]
    if {$master eq "NULL"} {
        stop "cell $cell is missing from the array: no LEF read defines it"
    }
    set widest [expr {max($widest, [$master getWidth] / $site_width)}]
}
set step [expr {$period * int(ceil(($widest + 4.0) / $period))}]
set row_sites [expr {$offset + 2 * $step}]
set rows [expr {2 * [llength $::env(EG_PA_CELLS)]}]
$block setDieArea [odb::new_Rect 0 0 [expr {$row_sites * $site_width}] [expr {$rows * $row_height}]]

set row 0
foreach cell $::env(EG_PA_CELLS) {
    set master [$db findMaster $cell]
    set y [expr {2 * $row * $row_height}]
    odb::dbRow_create $block row$row $site 0 $y $orient HORIZONTAL $row_sites $site_width
    set copies {}
    foreach copy {0 1} {
        set inst [odb::dbInst_create $block $master ${cell}_$copy]
        $inst setOrient $orient
        $inst setLocation [expr {($offset + $copy * $step) * $site_width}] $y
        $inst setPlacementStatus PLACED
        lappend copies $inst
    }
    foreach mterm [$master getMTerms] {
        if {[$mterm getSigType] ne "SIGNAL"} {
            continue
        }
        set net [odb::dbNet_create $block $cell.[$mterm getName]]
        foreach inst $copies {
            [$inst findITerm [$mterm getName]] connect $net
        }
    }
    say placed $cell
    incr row
}

# ------------------------------------------------------------------------
# Pin access
# ------------------------------------------------------------------------

source $::env(EG_PA_TRACKS)
set_routing_layers -signal met1-met5

# pin_access writes no access point to the database when one pin has
# none, so the nets of pins without access are taken out and the run
# repeated for the rest. Each round removes at least one net.
set nets [llength [$block getNets]]
set without {}
for {set round 0} {$round <= $nets} {incr round} {
    set status [catch {with_output_to_variable log {pin_access}} message]
    puts $log
    set missing [regexp -all -inline {No access point for (\S+)/(\S+) } $log]
    foreach line [split $log \n] {
        if {[string match {*ERROR*} $line] && ![string match {*DRT-0073*} $line]} {
            stop "pin_access: [string trim $line]"
        }
    }
    if {$missing eq ""} {
        if {$status} {
            stop "pin_access: $message"
        }
        break
    }
    foreach {- inst pin} $missing {
        set cell [[[$block findInst $inst] getMaster] getName]
        lappend without $cell/$pin
        set net [$block findNet $cell.$pin]
        if {$net ne "NULL"} {
            odb::dbNet_destroy $net
        }
    }
}
if {$missing ne ""} {
    stop "pin_access still found pins without access after $round rounds"
}

set counts [dict create]
foreach point [$block getAccessPoints] {
    set mpin [$point getMPin]
    if {$mpin eq "NULL"} {
        continue
    }
    dict incr counts "[[$mpin getMaster] getName]/[[$mpin getMTerm] getName]"
}
foreach cell $::env(EG_PA_CELLS) {
    foreach mterm [[$db findMaster $cell] getMTerms] {
        if {[$mterm getSigType] ne "SIGNAL"} {
            continue
        }
        set key $cell/[$mterm getName]
        set count [expr {[dict exists $counts $key] ? [dict get $counts $key] : 0}]
        if {$key ni $without && $count == 0} {
            stop "$key has no access point in the database although pin_access passed"
        }
        say count $cell [$mterm getName] $count
    }
}
say done $orient $offset
