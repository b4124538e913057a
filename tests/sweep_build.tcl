# ------------------------------------------------------------------------
# sweep_build.tcl   draws the PCell sweep and writes its schematics
# ------------------------------------------------------------------------

set root   [file normalize $env(EG_ROOT)]
set list   [file normalize [expr {[info exists env(EG_SWEEP)] ? $env(EG_SWEEP) \
    : [file join $root tests cases pcell_sweep instances.txt]}]]
set output [file normalize [expr {[info exists env(EG_SWEEP_OUT)] ? $env(EG_SWEEP_OUT) \
    : [file join $root build sweep]}]]

if {[catch {source [file join $root tests sweep_list.tcl]} message]} {
    puts "pcell_sweep: $message"
    exit 1
}

namespace eval sweep {
    # Clearance from the device and its wiring to the inner edge of its taps
    variable margin 0.40

    # Second row of gate heads, so that heads of neighbouring fingers at
    # the least pitch keep poly spacing
    variable head_stagger 0.54

    # Least length of a drain bar, for the met1 least area of 0.083 um2
    variable least_bar 0.40
}

# ------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------

proc sweep::um {value} {
    return [format %.3f $value]
}

proc sweep::grow {box by} {
    lassign $box x0 y0 x1 y1
    return [list [um [expr {$x0 - $by}]] [um [expr {$y0 - $by}]] \
        [um [expr {$x1 + $by}]] [um [expr {$y1 + $by}]]]
}

proc sweep::bbox {boxes} {
    set x0 Inf; set y0 Inf; set x1 -Inf; set y1 -Inf
    foreach box $boxes {
        lassign $box bx0 by0 bx1 by1
        set x0 [expr {min($x0, $bx0)}]
        set y0 [expr {min($y0, $by0)}]
        set x1 [expr {max($x1, $bx1)}]
        set y1 [expr {max($y1, $by1)}]
    }
    return [list [um $x0] [um $y0] [um $x1] [um $y1]]
}

# The least via1 pad, centred across a column strip and as tall as it
proc sweep::via1_pad {strip} {
    lassign $strip x0 y0 x1 y1
    set half [expr {$eg::rule::via1 / 2 + $eg::rule::m_via1_dir}]
    set middle [expr {($x0 + $x1) / 2}]
    return [list [um [expr {$middle - $half}]] $y0 [um [expr {$middle + $half}]] $y1]
}

proc sweep::label {name index layer box} {
    lassign [lmap value $box {eg::steps $value}] x0 y0 x1 y1
    eg::label_port $name $index signal inout $layer $x0 $y0 $x1 $y1
}

proc sweep::draw {instance} {
    variable margin
    variable head_stagger
    variable least_bar
    dict with instance {}

    set ports [ports $instance]
    set index [dict create]
    foreach port $ports {
        dict set index $port [expr {[llength [dict keys $index]] + 1}]
    }

    # Device, with a head on every finger above the diffusion. The head's
    # li1 keeps li1 spacing from the column strips, which may reach the
    # diffusion's top edge.
    set clear [expr {$eg::rule::licon / 2 + $eg::rule::li_licon_dir + $eg::rule::li_space}]
    set low   [um [expr {$w + $clear}]]
    set high  [um [expr {$low + ($fingers > 1 ? $head_stagger : 0)}]]
    set heads {}
    for {set k 0} {$k < $fingers} {incr k} {
        lappend heads [list $k 0 [expr {$k % 2 ? $high : $low}]]
    }
    set fet [eg::fet -device $device -w $w -l $l -fingers $fingers \
        -contacts [eg_contacts $instance] -origin {0 0} -heads $heads]
    set shapes [list [dict get $fet diff] {*}[dict get $fet gates]]

    # Gates: the low heads rise to a bar across the high ones
    set head_li [lmap head [dict get $fet heads] {dict get $head li}]
    set top [tcl::mathfunc::max {*}[lmap box $head_li {lindex $box 3}]]
    set bar [list [lindex $head_li 0 0] [um [expr {$high - $eg::rule::licon / 2}]] \
        [lindex $head_li end 2] $top]
    eg::wire li1 $bar
    foreach box $head_li {
        lassign $box x0 y0 x1 y1
        eg::wire li1 [list $x0 $y0 $x1 $top]
    }
    label G [dict get $index G] locali $bar
    lappend shapes $bar {*}$head_li

    # Column strips by net
    set strips [dict create S {} D {}]
    foreach net $columns column [dict get $fet columns] {
        if {$net in {S D}} {
            dict lappend strips $net [dict get $column li]
        }
    }

    # Sources join on li1 below the gates' end caps
    if {[llength [dict get $strips S]]} {
        set y1 [um [expr {-$eg::rule::gate_endcap - $eg::rule::li_space}]]
        set y0 [um [expr {$y1 - $eg::rule::licon}]]
        set left  [lindex [dict get $strips S] 0 0]
        set right [lindex [dict get $strips S] end 2]
        set source_bar [list $left $y0 $right $y1]
        eg::wire li1 $source_bar
        foreach box [dict get $strips S] {
            lassign $box x0 - x1 top_y
            eg::wire li1 [list $x0 $y0 $x1 $top_y]
        }
        label S [dict get $index S] locali $source_bar
        lappend shapes $source_bar
    }

    # Drains join on met1 or met2 over the diffusion
    if {[llength [dict get $strips D]]} {
        set pads {}
        foreach box [dict get $strips D] {
            lassign $box x0 y0 x1 y1
            if {$drain eq "li1-met2"} {
                set pad [via1_pad $box]
                eg::via_stack -from li1 -to met2 -box $pad
            } else {
                set enclose $eg::rule::m1_mcon_enc
                set pad [list [um [expr {$x0 - $enclose}]] $y0 [um [expr {$x1 + $enclose}]] $y1]
                eg::via_stack -from li1 -to met1 -box $pad
            }
            lappend pads $pad
        }
        # The bar runs on past a lone pad to the metal's least area
        set right [expr {max([lindex $pads end 2], [lindex $pads 0 0] + $least_bar)}]
        set drain_bar [list [lindex $pads 0 0] [lindex $pads 0 1] [um $right] [lindex $pads 0 3]]
        set pin $drain_bar
        if {$drain eq "li1-met2"} {
            set layer metal2
            lassign [lmap value $drain_bar {eg::steps $value}] x0 y0 x1 y1
            eg::paint_box metal2 $x0 $y0 $x1 $y1
        } else {
            eg::wire met1 $drain_bar
            set layer metal1
            if {$drain eq "met1-met2"} {
                set pin [via1_pad [lindex [dict get $strips D] 0]]
                eg::via_stack -from met1 -to met2 -box $pin
                set layer metal2
            }
        }
        label D [dict get $index D] $layer $pin
        lappend shapes $drain_bar {*}$pads
    }

    # Taps: a closed ring, or a strip below and one above
    set kind [body_kind $instance]
    set inner [grow [bbox $shapes] $margin]
    if {$body eq "ring"} {
        set ring [eg::guard_ring -kind $kind -inner $inner]
        label B [dict get $index B] locali [dict get $ring bottom]
    } else {
        lassign $inner x0 y0 x1 y1
        set length [um [expr {$x1 - $x0}]]
        set metal [expr {$body eq "strip_met1"}]
        set below [eg::tap_strip -kind $kind -length $length -metal $metal \
            -origin [list $x0 [um [expr {$y0 - $eg::rule::tap_width}]]]]
        set above [eg::tap_strip -kind $kind -length $length -metal $metal \
            -origin [list $x0 $y1]]
        if {$kind eq "well"} {
            lassign [dict get $below nwell] wx0 wy0
            lassign [dict get $above nwell] - - wx1 wy1
            lassign [lmap value [list $wx0 $wy0 $wx1 $wy1] {eg::steps $value}] x0 y0 x1 y1
            eg::paint_box nwell $x0 $y0 $x1 $y1
        }
        if {$metal} {
            label B [dict get $index B] metal1 [dict get $below met1]
        } else {
            label B [dict get $index B] locali [dict get $below li]
        }
    }
}

# ------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------

drc off
if {[catch {
    set instances [sweep::read $list]
    file mkdir [file join $output gds] [file join $output cdl] [file join $output mag]
    foreach instance $instances {
        set name [dict get $instance name]
        load $name -silent
        eg::begin
        sweep::draw $instance
        select top cell
        cd [file join $output mag]
        save $name
        gds write [file join $output gds $name.gds]
        set handle [open [file join $output cdl $name.cdl] w]
        puts -nonewline $handle [sweep::cdl $instance [file tail $list]]
        close $handle
        puts "pcell_sweep: $name drawn"
    }
} message]} {
    puts "pcell_sweep: $message"
    exit 1
}
set handle [open [file join $output instances.txt] w]
puts $handle [join [lmap instance $instances {dict get $instance name}] \n]
close $handle
puts "pcell_sweep: [llength $instances] instances drawn"
exit 0
