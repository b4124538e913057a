# ------------------------------------------------------------------------
# eg.tcl   parameterised cells of eg_nearvt_carrycells
# ------------------------------------------------------------------------

source [file join [file dirname [info script]] rules.tcl]

namespace eval eg {
    variable devices {
        nfet_01v8_lvt  {gate nfetlvt   diff ndiff contact ndc}
        pfet_01v8      {gate scpfet    diff pdiff contact pdc}
        pfet_01v8_hvt  {gate scpfethvt diff pdiff contact pdc}
    }

    # Row frame of each Magic cell, set by eg::row_frame
    variable frames {}
}

# ------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------

# Lengths enter in um and are held as whole grid steps of 0.005 um.
proc eg::steps {um} {
    if {![string is double -strict $um]} {
        error "eg: '$um' is not a length in um"
    }
    return [expr {int(round($um / $eg::rule::grid))}]
}

proc eg::um {steps} {
    return [format %.3f [expr {$steps * $eg::rule::grid}]]
}

proc eg::box_um {x0 y0 x1 y1} {
    return [list [eg::um $x0] [eg::um $y0] [eg::um $x1] [eg::um $y1]]
}

proc eg::paint_box {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

proc eg::begin {} {
    units internal
    snap internal
    tech unlock scpfet
    tech unlock scpfethvt
}

# ------------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------------

proc eg::options {procname arglist required optional} {
    if {[llength $arglist] % 2} {
        error "$procname: options come in pairs, got '$arglist'"
    }
    set known [concat $required [dict keys $optional]]
    set opts $optional
    foreach {key value} $arglist {
        set name [string trimleft $key -]
        if {$name ni $known} {
            error "$procname: unknown option '$key'"
        }
        dict set opts $name $value
    }
    foreach name $required {
        if {![dict exists $opts $name]} {
            error "$procname: missing option -$name"
        }
    }
    return $opts
}

# ------------------------------------------------------------------------
# eg::fet
# ------------------------------------------------------------------------

# Gates run vertically. Column k is the diffusion left of gate k, and the
# last column lies right of the last gate. Even columns are sources.
proc eg::fet {args} {
    set opts [eg::options eg::fet $args \
        {device w l fingers contacts origin} \
        {pitch {} gate_top {} gate_bottom {} heads {} bars {}}]
    dict with opts {}

    if {![dict exists $eg::devices $device]} {
        error "eg::fet: unknown device '$device'"
    }
    set kind [dict get $eg::devices $device]
    foreach name {w l} {
        if {![string is double -strict [set $name]]} {
            error "eg::fet: -$name '[set $name]' is not a length in um"
        }
    }
    if {$w < $eg::rule::min_w - 1e-9} {
        error "eg::fet: width $w um is under the least modelled width $eg::rule::min_w um"
    }
    if {$l < $eg::rule::min_l - 1e-9} {
        error "eg::fet: length $l um is under $eg::rule::min_l um"
    }
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "eg::fet: fingers must be a whole number of at least 1, got '$fingers'"
    }
    if {[llength $origin] != 2} {
        error "eg::fet: origin must be {x y}, got '$origin'"
    }

    set W      [eg::steps $w]
    set L      [eg::steps $l]
    set C      [eg::steps $eg::rule::licon]
    set S      [eg::steps $eg::rule::licon_space]
    set gap    [eg::steps $eg::rule::licon_gate]
    set endx   [eg::steps $eg::rule::diff_end]
    set cap    [eg::steps $eg::rule::gate_endcap]
    set lidir  [eg::steps $eg::rule::li_licon_dir]
    set x0     [eg::steps [lindex $origin 0]]
    set y0     [eg::steps [lindex $origin 1]]

    set Pmin [expr {$L + 2 * $gap + $C}]
    if {$pitch eq ""} {
        set P $Pmin
    } else {
        if {![string is double -strict $pitch]} {
            error "eg::fet: -pitch '$pitch' is not a length in um"
        }
        set P [eg::steps $pitch]
        if {$pitch < $Pmin * $eg::rule::grid - 1e-9} {
            error "eg::fet: pitch $pitch um is under [eg::um $Pmin] um for $device at L = $l um"
        }
    }

    # Contact columns asked for
    set ncol [expr {$fingers + 1}]
    switch -- $contacts {
        both    {set wanted {}; for {set k 0} {$k < $ncol} {incr k} {lappend wanted $k}}
        source  {set wanted {}; for {set k 0} {$k < $ncol} {incr k 2} {lappend wanted $k}}
        drain   {set wanted {}; for {set k 1} {$k < $ncol} {incr k 2} {lappend wanted $k}}
        default {
            set wanted {}
            foreach k $contacts {
                if {![string is integer -strict $k] || $k < 0 || $k >= $ncol} {
                    error "eg::fet: contact column '$k' is not one of 0 to [expr {$ncol - 1}]"
                }
                lappend wanted $k
            }
        }
    }

    # Geometry in grid steps
    set first_gate [expr {$x0 + $endx + $C + $gap}]
    set gates {}
    for {set k 0} {$k < $fingers} {incr k} {
        lappend gates [expr {$first_gate + $k * $P}]
    }
    set last_gate_right [expr {[lindex $gates end] + $L}]
    set dx1 [expr {$last_gate_right + $gap + $C + $endx}]
    set dy0 $y0
    set dy1 [expr {$y0 + $W}]
    eg::fet_in_frame $device $gates $L $dy0 $dy1

    # li1 over the contacts stays inside the diffusion, which keeps it
    # clear of the rail straps
    set nrow [expr {($W - 2 * $lidir + $S) / ($C + $S)}]
    if {$nrow < 1} {set nrow 1}
    set span [expr {$nrow * $C + ($nrow - 1) * $S}]
    set cy0 [expr {$dy0 + ($W - $span) / 2}]

    # Poly reach, widened to take every head
    set top    [expr {$gate_top    eq "" ? $dy1 + $cap : [eg::steps $gate_top]}]
    set bottom [expr {$gate_bottom eq "" ? $dy0 - $cap : [eg::steps $gate_bottom]}]
    set pady   [expr {$C / 2 + [eg::steps $eg::rule::licon_poly_dir]}]
    # A poly contact keeps further from P diffusion, whose psdm it must
    # also clear (licon.9 with psdm.5a)
    set space  [expr {[dict get $kind diff] eq "pdiff" \
        ? $eg::rule::polycont_pdiff_space : $eg::rule::polycont_diff_space}]
    set clear  [expr {$C / 2 + [eg::steps $space]}]
    set head_steps {}
    foreach head $heads {
        if {[llength $head] != 3} {
            error "eg::fet: a head is {finger dx y}, got '$head'"
        }
        lassign $head finger hdx hy_um
        if {![string is integer -strict $finger] || $finger < 0 || $finger >= $fingers} {
            error "eg::fet: head finger '$finger' is not one of 0 to [expr {$fingers - 1}]"
        }
        set hy [eg::steps $hy_um]
        lappend head_steps [list $finger [eg::steps $hdx] $hy]
        if {$hy >= $dy1 + $clear} {
            set top [expr {max($top, $hy + $pady)}]
        } elseif {$hy <= $dy0 - $clear} {
            set bottom [expr {min($bottom, $hy - $pady)}]
        } else {
            error "eg::fet: head at y = $hy_um um is closer to the diffusion than $space um"
        }
    }
    if {$top < $dy1 + $cap || $bottom > $dy0 - $cap} {
        error "eg::fet: gate poly must pass the diffusion by $eg::rule::gate_endcap um"
    }

    # Poly bars join neighbouring gates between the diffusions, as tall as
    # a head's pad, so that one head serves them all
    set bar_steps {}
    set apart [eg::steps $eg::rule::poly_diff_space]
    foreach bar $bars {
        if {[llength $bar] != 3} {
            error "eg::fet: a bar is {first_finger last_finger y}, got '$bar'"
        }
        lassign $bar first last by_um
        foreach finger [list $first $last] {
            if {![string is integer -strict $finger] || $finger < 0 || $finger >= $fingers} {
                error "eg::fet: bar finger '$finger' is not one of 0 to [expr {$fingers - 1}]"
            }
        }
        if {$last <= $first} {
            error "eg::fet: a bar joins fingers from left to right, got '$bar'"
        }
        set by [eg::steps $by_um]
        set by0 [expr {$by - $pady}]
        set by1 [expr {$by + $pady}]
        if {!($by0 >= $dy1 + $apart || $by1 <= $dy0 - $apart)} {
            error "eg::fet: a bar at y = $by_um um is closer to the diffusion than $eg::rule::poly_diff_space um"
        }
        if {$by1 > $top || $by0 < $bottom} {
            error "eg::fet: a bar at y = $by_um um lies beyond the gate poly"
        }
        lappend bar_steps [list $first $last $by0 $by1]
    }

    # Diffusion and gates
    set difftype [dict get $kind diff]
    eg::paint_box $difftype $x0 $dy0 $dx1 $dy1
    set gate_boxes {}
    foreach gx $gates {
        eg::paint_box poly $gx $bottom [expr {$gx + $L}] $dy0
        eg::paint_box poly $gx $dy1 [expr {$gx + $L}] $top
        eg::paint_box [dict get $kind gate] $gx $dy0 [expr {$gx + $L}] $dy1
        lappend gate_boxes [eg::box_um $gx $bottom [expr {$gx + $L}] $top]
    }

    set bar_boxes {}
    foreach bar $bar_steps {
        lassign $bar first last by0 by1
        set bx0 [lindex $gates $first]
        set bx1 [expr {[lindex $gates $last] + $L}]
        eg::paint_box poly $bx0 $by0 $bx1 $by1
        lappend bar_boxes [eg::box_um $bx0 $by0 $bx1 $by1]
    }

    # Diffusion columns and their contacts
    set columns {}
    for {set k 0} {$k < $ncol} {incr k} {
        set left  [expr {$k == 0 ? $x0 : [lindex $gates [expr {$k - 1}]] + $L}]
        set right [expr {$k == $fingers ? $dx1 : [lindex $gates $k]}]
        set column [dict create box [eg::box_um $left $dy0 $right $dy1] \
            role [expr {$k % 2 ? "drain" : "source"}] contact 0 li {}]
        if {$k in $wanted} {
            if {$k == 0} {
                set cx [expr {$x0 + $endx}]
            } elseif {$k == $fingers} {
                set cx [expr {$right - $endx - $C}]
            } else {
                set cx [expr {($left + $right - $C) / 2}]
            }
            for {set r 0} {$r < $nrow} {incr r} {
                set cy [expr {$cy0 + $r * ($C + $S)}]
                eg::paint_box [dict get $kind contact] $cx $cy [expr {$cx + $C}] [expr {$cy + $C}]
            }
            set li [list $cx [expr {$cy0 - $lidir}] [expr {$cx + $C}] [expr {$cy0 + $span + $lidir}]]
            eg::paint_box locali {*}$li
            dict set column contact 1
            dict set column li [eg::box_um {*}$li]
        }
        lappend columns $column
    }

    # Poly heads: licon on a pad that joins the gate
    set head_boxes {}
    set pe [eg::steps $eg::rule::licon_poly_enc]
    set pd [eg::steps $eg::rule::licon_poly_dir]
    foreach head $head_steps {
        lassign $head finger hdx hy
        set gx [lindex $gates $finger]
        set lx0 [expr {$gx + $L / 2 + $hdx - $C / 2}]
        set ly0 [expr {$hy - $C / 2}]
        set lx1 [expr {$lx0 + $C}]
        set ly1 [expr {$ly0 + $C}]
        eg::paint_box poly [expr {min($lx0 - $pe, $gx)}] [expr {$ly0 - $pd}] \
            [expr {max($lx1 + $pe, $gx + $L)}] [expr {$ly1 + $pd}]
        eg::paint_box pc $lx0 $ly0 $lx1 $ly1
        set li [list $lx0 [expr {$ly0 - $lidir}] $lx1 [expr {$ly1 + $lidir}]]
        eg::paint_box locali {*}$li
        lappend head_boxes [dict create finger $finger li [eg::box_um {*}$li] \
            licon [eg::box_um $lx0 $ly0 $lx1 $ly1]]
    }

    return [dict create device $device w [eg::um $W] l [eg::um $L] fingers $fingers \
        pitch [eg::um $P] diff [eg::box_um $x0 $dy0 $dx1 $dy1] \
        gates $gate_boxes columns $columns heads $head_boxes bars $bar_boxes]
}

# li1 box of diffusion column k or poly head k of a drawn fet
proc eg::column_li {fet k} {
    set columns [dict get $fet columns]
    if {![string is integer -strict $k] || $k < 0 || $k >= [llength $columns]} {
        error "eg::column_li: column '$k' is not one of 0 to [expr {[llength $columns] - 1}]"
    }
    set li [dict get [lindex $columns $k] li]
    if {$li eq ""} {
        error "eg::column_li: column $k has no contact"
    }
    return $li
}

proc eg::head_li {fet k} {
    set heads [dict get $fet heads]
    if {![string is integer -strict $k] || $k < 0 || $k >= [llength $heads]} {
        error "eg::head_li: the fet has [llength $heads] heads, so head '$k' does not exist"
    }
    return [dict get [lindex $heads $k] li]
}

# Marks the current cell as a row cell, so that a fet drawn before its
# frame is refused rather than drawn without margins
proc eg::row_cell {} {
    dict set eg::frames [cellname list self] {}
}

# Inside a row frame a gate keeps gate_edge_min from both side edges, so
# the lvtn that Magic grows around it stays out of the lowered lvtn at the
# edges (lvtn.9 against a kit neighbour's hvtp). Fingers stay inside their
# band, under the template's caps.
proc eg::fet_in_frame {device gates L dy0 dy1} {
    set cell [cellname list self]
    if {![dict exists $eg::frames $cell]} {
        return
    }
    set width [dict get $eg::frames $cell]
    if {$width eq ""} {
        error "eg::fet: $cell is a row cell without its frame yet, so eg::row_frame must come first"
    }
    set margin [eg::steps $eg::rule::gate_edge_min]
    foreach gx $gates {
        set left  $gx
        set right [expr {$width - $gx - $L}]
        foreach side {left right} {
            if {[set $side] < $margin} {
                error "eg::fet: a gate at x = [eg::um $gx] um is [eg::um [set $side]] um from the $side side edge of $cell, nearer than gate_edge_min $eg::rule::gate_edge_min um"
            }
        }
    }

    if {[string match nfet* $device]} {
        set role pull-down
        set bottom nfet_bottom
        set top nfet_top_max
    } else {
        set role pull-up
        set bottom pfet_bottom
        set top pfet_top_max
    }
    if {$dy0 < [eg::steps [set eg::rule::$bottom]]} {
        error "eg::fet: a $role starting at y = [eg::um $dy0] um lies below $bottom [set eg::rule::$bottom] um"
    }
    if {$dy1 > [eg::steps [set eg::rule::$top]]} {
        error "eg::fet: a $role reaching y = [eg::um $dy1] um lies above $top [set eg::rule::$top] um"
    }
}

# ------------------------------------------------------------------------
# Taps
# ------------------------------------------------------------------------

namespace eval eg {
    variable taps {
        well       {diff nsd contact nsc}
        substrate  {diff psd contact psc}
    }
}

proc eg::tap_kind {procname kind} {
    if {![dict exists $eg::taps $kind]} {
        error "$procname: kind must be well or substrate, got '$kind'"
    }
    return [dict get $eg::taps $kind]
}

# Cuts along the longer side of a box in grid steps, centred, each kept
# `end` steps from the box's short edges. Returns the number drawn.
proc eg::contact_row {layer x0 y0 x1 y1 end} {
    set C [eg::steps $eg::rule::licon]
    set S [eg::steps $eg::rule::licon_space]
    set along_x [expr {$x1 - $x0 >= $y1 - $y0}]
    set length  [expr {$along_x ? $x1 - $x0 : $y1 - $y0}]
    set n [expr {($length - 2 * $end + $S) / ($C + $S)}]
    if {$n < 1} {
        return 0
    }
    set first [expr {($length - $n * $C - ($n - 1) * $S) / 2}]
    for {set k 0} {$k < $n} {incr k} {
        set offset [expr {$first + $k * ($C + $S)}]
        if {$along_x} {
            set cx [expr {$x0 + $offset}]
            set cy [expr {($y0 + $y1 - $C) / 2}]
        } else {
            set cx [expr {($x0 + $x1 - $C) / 2}]
            set cy [expr {$y0 + $offset}]
        }
        eg::paint_box $layer $cx $cy [expr {$cx + $C}] [expr {$cy + $C}]
    }
    return $n
}

# ------------------------------------------------------------------------
# eg::tap_strip
# ------------------------------------------------------------------------

# A straight tap of the template's tap width. A well tap brings its own
# N-well, which a caller widens over the devices that it ties.
proc eg::tap_strip {args} {
    set opts [eg::options eg::tap_strip $args {kind length origin} \
        {direction horizontal metal 0}]
    dict with opts {}

    set kind_layers [eg::tap_kind eg::tap_strip $kind]
    if {$direction ni {horizontal vertical}} {
        error "eg::tap_strip: direction must be horizontal or vertical, got '$direction'"
    }
    if {![string is boolean -strict $metal]} {
        error "eg::tap_strip: -metal must be 0 or 1, got '$metal'"
    }
    if {![string is double -strict $length]} {
        error "eg::tap_strip: -length '$length' is not a length in um"
    }
    if {[llength $origin] != 2} {
        error "eg::tap_strip: origin must be {x y}, got '$origin'"
    }
    set least [expr {$eg::rule::licon + 2 * $eg::rule::tap_licon_end}]
    if {$length < $least - 1e-9} {
        error "eg::tap_strip: length $length um is under [format %.3f $least] um, which holds one contact"
    }

    set L   [eg::steps $length]
    set T   [eg::steps $eg::rule::tap_width]
    set x0  [eg::steps [lindex $origin 0]]
    set y0  [eg::steps [lindex $origin 1]]
    if {$direction eq "horizontal"} {
        set box [list $x0 $y0 [expr {$x0 + $L}] [expr {$y0 + $T}]]
    } else {
        set box [list $x0 $y0 [expr {$x0 + $T}] [expr {$y0 + $L}]]
    }

    eg::paint_box [dict get $kind_layers diff] {*}$box
    set cuts [eg::contact_row [dict get $kind_layers contact] {*}$box \
        [eg::steps $eg::rule::tap_licon_end]]
    eg::paint_box locali {*}$box
    set result [dict create kind $kind box [eg::box_um {*}$box] li [eg::box_um {*}$box] \
        contacts $cuts]

    if {$metal} {
        set stack [eg::via_stack -from li1 -to met1 -box [eg::box_um {*}$box]]
        dict set result met1 [dict get $stack box]
    }
    if {$kind eq "well"} {
        set E [eg::steps $eg::rule::nwell_tap_enc]
        lassign $box bx0 by0 bx1 by1
        set well [list [expr {$bx0 - $E}] [expr {$by0 - $E}] [expr {$bx1 + $E}] [expr {$by1 + $E}]]
        eg::paint_box nwell {*}$well
        dict set result nwell [eg::box_um {*}$well]
    }
    return $result
}

# ------------------------------------------------------------------------
# eg::guard_ring
# ------------------------------------------------------------------------

# The ring lies outside the inner box. Corners carry no contact, because
# a tap must enclose its contact by 0.12 um on two opposite sides
# (licon.7), which the ring's width does not give across it.
proc eg::guard_ring {args} {
    set opts [eg::options eg::guard_ring $args {kind inner} \
        [list width $eg::rule::tap_width]]
    dict with opts {}

    set kind_layers [eg::tap_kind eg::guard_ring $kind]
    if {[llength $inner] != 4} {
        error "eg::guard_ring: inner must be {x0 y0 x1 y1}, got '$inner'"
    }
    foreach value [concat $inner [list $width]] {
        if {![string is double -strict $value]} {
            error "eg::guard_ring: '$value' is not a length in um"
        }
    }
    set least [expr {$eg::rule::licon + 2 * $eg::rule::tap_licon_side}]
    if {$width < $least - 1e-9} {
        error "eg::guard_ring: width $width um is under [format %.3f $least] um"
    }
    lassign [lmap value $inner {eg::steps $value}] ix0 iy0 ix1 iy1
    if {$ix1 <= $ix0 || $iy1 <= $iy0} {
        error "eg::guard_ring: inner box '$inner' is empty"
    }
    if {$ix1 - $ix0 < [eg::steps $eg::rule::licon]} {
        error "eg::guard_ring: inner box '$inner' is narrower than one contact, so the bottom and top would have none"
    }

    set T [eg::steps $width]
    set ox0 [expr {$ix0 - $T}]
    set oy0 [expr {$iy0 - $T}]
    set ox1 [expr {$ix1 + $T}]
    set oy1 [expr {$iy1 + $T}]

    set bottom [list $ox0 $oy0 $ox1 $iy0]
    set top    [list $ox0 $iy1 $ox1 $oy1]
    set left   [list $ox0 $iy0 $ix0 $iy1]
    set right  [list $ix1 $iy0 $ox1 $iy1]
    foreach part [list $bottom $top $left $right] {
        eg::paint_box [dict get $kind_layers diff] {*}$part
        eg::paint_box locali {*}$part
    }

    set contact [dict get $kind_layers contact]
    set cuts 0
    foreach part [list $bottom $top] {
        lassign $part x0 y0 x1 y1
        incr cuts [eg::contact_row $contact [expr {$x0 + $T}] $y0 [expr {$x1 - $T}] $y1 0]
    }
    foreach part [list $left $right] {
        incr cuts [eg::contact_row $contact {*}$part [eg::steps $eg::rule::licon_space]]
    }

    set result [dict create kind $kind inner [eg::box_um $ix0 $iy0 $ix1 $iy1] \
        outer [eg::box_um $ox0 $oy0 $ox1 $oy1] bottom [eg::box_um {*}$bottom] \
        contacts $cuts]
    if {$kind eq "well"} {
        set E [eg::steps $eg::rule::nwell_tap_enc]
        set well [list [expr {$ox0 - $E}] [expr {$oy0 - $E}] [expr {$ox1 + $E}] [expr {$oy1 + $E}]]
        eg::paint_box nwell {*}$well
        dict set result nwell [eg::box_um {*}$well]
    }
    return $result
}

# ------------------------------------------------------------------------
# eg::via_stack
# ------------------------------------------------------------------------

# The box is the extent of the upper metal. Cuts are centred in it, with
# the wider enclosure along its longer side.
proc eg::via_stack {args} {
    set opts [eg::options eg::via_stack $args {from to box} {}]
    dict with opts {}

    set order {li1 met1 met2}
    set lo [lsearch $order $from]
    set hi [lsearch $order $to]
    if {$lo < 0 || $hi < 0 || $hi <= $lo} {
        error "eg::via_stack: cannot stack from '$from' to '$to'"
    }
    if {[llength $box] != 4} {
        error "eg::via_stack: box must be {x0 y0 x1 y1}, got '$box'"
    }
    lassign [lmap v $box {eg::steps $v}] bx0 by0 bx1 by1
    if {$bx1 <= $bx0 || $by1 <= $by0} {
        error "eg::via_stack: box '$box' is empty"
    }

    # Every level's cut array is sized before anything is painted
    set cuts {mcon via1}
    set arrays {}
    for {set level $lo} {$level < $hi} {incr level} {
        if {$level == 0} {
            set C   [eg::steps $eg::rule::mcon]
            set S   [eg::steps $eg::rule::mcon_space]
            set e   [eg::steps $eg::rule::m1_mcon_enc]
            set ed  [eg::steps $eg::rule::m1_mcon_dir]
        } else {
            set C   [eg::steps $eg::rule::via1]
            set S   [eg::steps $eg::rule::via1_space]
            set e   0
            set ed  [eg::steps $eg::rule::m_via1_dir]
        }
        set wide [expr {($bx1 - $bx0) >= ($by1 - $by0)}]
        set ex [expr {$wide ? $ed : $e}]
        set ey [expr {$wide ? $e : $ed}]
        set nx [expr {($bx1 - $bx0 - 2 * $ex + $S) / ($C + $S)}]
        set ny [expr {($by1 - $by0 - 2 * $ey + $S) / ($C + $S)}]
        if {$nx < 1 || $ny < 1} {
            error "eg::via_stack: box '$box' holds no [lindex $cuts $level]"
        }
        lappend arrays [list $level $C $S $nx $ny]
    }

    set result [dict create box [eg::box_um $bx0 $by0 $bx1 $by1]]
    set layers {locali metal1 metal2}
    foreach sizes $arrays {
        lassign $sizes level C S nx ny
        set sx [expr {$bx0 + ($bx1 - $bx0 - $nx * $C - ($nx - 1) * $S) / 2}]
        set sy [expr {$by0 + ($by1 - $by0 - $ny * $C - ($ny - 1) * $S) / 2}]
        if {$level > 0 || $lo > 0} {
            eg::paint_box [lindex $layers $level] $bx0 $by0 $bx1 $by1
        }
        for {set i 0} {$i < $nx} {incr i} {
            for {set j 0} {$j < $ny} {incr j} {
                set cx [expr {$sx + $i * ($C + $S)}]
                set cy [expr {$sy + $j * ($C + $S)}]
                eg::paint_box [lindex $cuts $level] $cx $cy [expr {$cx + $C}] [expr {$cy + $C}]
            }
        }
        set array [list $sx $sy [expr {$sx + $nx * $C + ($nx - 1) * $S}] \
            [expr {$sy + $ny * $C + ($ny - 1) * $S}]]
        if {$level == 0} {
            # li1 needs no enclosure of mcon, only its least area (li.6)
            lassign $array lx0 ly0 lx1 ly1
            set short [expr {$lx1 - $lx0 < $ly1 - $ly0 ? "x" : "y"}]
            set least [eg::steps $eg::rule::li_least_side]
            if {$short eq "y" && $ly1 - $ly0 < $least} {
                set grow [expr {($least - ($ly1 - $ly0) + 1) / 2}]
                set ly0 [expr {$ly0 - $grow}]
                set ly1 [expr {$ly1 + $grow}]
            } elseif {$short eq "x" && $lx1 - $lx0 < $least} {
                set grow [expr {($least - ($lx1 - $lx0) + 1) / 2}]
                set lx0 [expr {$lx0 - $grow}]
                set lx1 [expr {$lx1 + $grow}]
            }
            eg::paint_box locali $lx0 $ly0 $lx1 $ly1
        }
        eg::paint_box [lindex $layers [expr {$level + 1}]] $bx0 $by0 $bx1 $by1
        dict set result [lindex $cuts $level] [eg::box_um {*}$array]
    }
    return $result
}

# ------------------------------------------------------------------------
# eg::row_frame
# ------------------------------------------------------------------------

proc eg::row_frame {args} {
    set opts [eg::options eg::row_frame $args {sites} {inputs 1}]
    dict with opts {}
    if {![string is integer -strict $sites]} {
        error "eg::row_frame: sites must be a whole number, got '$sites'"
    }

    # Below three sites the raised lvtn between the lowered edges is
    # narrower than lvtn.1a, or vanishes, and the frame has no drawing yet
    # for a cell without devices of one kind.
    if {$sites < 3} {
        error "eg::row_frame: $sites sites is under the 3 that the frame's lvtn needs"
    }

    set Wd  [expr {$sites * [eg::steps $eg::rule::site_width]}]
    dict set eg::frames [cellname list self] $Wd
    set H   [eg::steps $eg::rule::row_height]
    set rw  [expr {[eg::steps $eg::rule::rail_width] / 2}]
    set sh  [eg::steps $eg::rule::strap_half]
    set ov  [eg::steps $eg::rule::nwell_overhang]
    set C   [eg::steps $eg::rule::mcon]

    # Rails, straps and their contacts
    foreach {name y} [list VGND 0 VPWR $H] {
        eg::paint_box metal1 0 [expr {$y - $rw}] $Wd [expr {$y + $rw}]
        eg::paint_box locali 0 [expr {$y - $sh}] $Wd [expr {$y + $sh}]
        for {set k 0} {$k < $sites} {incr k} {
            set cx [expr {[eg::steps $eg::rule::track_x0] + $k * [eg::steps $eg::rule::site_width] - $C / 2}]
            eg::paint_box mcon $cx [expr {$y - $C / 2}] [expr {$cx + $C}] [expr {$y + $C / 2}]
        }
    }

    # Wells
    eg::paint_box nwell [expr {-$ov}] [eg::steps $eg::rule::nwell_bottom] \
        [expr {$Wd + $ov}] [eg::steps $eg::rule::nwell_top]
    eg::paint_box pwell 0 [expr {-$sh}] $Wd [expr {$sh}]

    # Implants and threshold layer at the template's heights
    property MASKHINTS_NSDM "0 [eg::steps $eg::rule::nsdm_bottom] $Wd [eg::steps $eg::rule::nsdm_top]"
    property MASKHINTS_PSDM "0 [eg::steps $eg::rule::psdm_bottom] $Wd [eg::steps $eg::rule::psdm_top]"
    # lvtn starts 0.19 um above the VGND centre line, so flipped rows keep
    # 0.38 um between their lvtn and diagonal neighbours never meet at a
    # corner. Within 0.38 um of a side edge it stops 0.38 um below the
    # kit's hvtp (lvtn.9).
    set lb [eg::steps $eg::rule::lvtn_bottom]
    set le [eg::steps $eg::rule::lvtn_edge_width]
    property MASKHINTS_LVTN [join [list \
        0 $lb $Wd [eg::steps $eg::rule::lvtn_edge_top] \
        $le $lb [expr {$Wd - $le}] [eg::steps $eg::rule::lvtn_top]]]

    # A full-width hvtp band under VPWR, as tall as hvtp.1 asks, makes the
    # top edge look like the kit's to every neighbour. Without it the
    # kit's hvtp shapes of two diagonal neighbours touch at a corner.
    property MASKHINTS_HVTP "0 [eg::steps $eg::rule::hvtp_bottom] $Wd [eg::steps $eg::rule::hvtp_top]"

    # Boundary and abstract
    property FIXED_BBOX "0 0 $Wd $H"
    property LEFclass CORE
    property LEFsite unithd
    property LEFsymmetry "X Y"

    # Supply and body ports
    eg::label_port VGND [expr {$inputs + 1}] ground inout metal1 0 [expr {-$rw}] $Wd $rw
    eg::label_port VNB  [expr {$inputs + 2}] ground inout pwell  0 [expr {-$sh}] $Wd $sh
    eg::label_port VPB  [expr {$inputs + 3}] power  inout nwell  0 [expr {$H - $sh}] $Wd [expr {$H + $sh}]
    eg::label_port VPWR [expr {$inputs + 4}] power  inout metal1 0 [expr {$H - $rw}] $Wd [expr {$H + $rw}]

    return [dict create width [eg::um $Wd] height [eg::um $H] sites $sites \
        vgnd [eg::box_um 0 [expr {-$rw}] $Wd $rw] \
        vpwr [eg::box_um 0 [expr {$H - $rw}] $Wd [expr {$H + $rw}]] \
        vgnd_strap [eg::box_um 0 [expr {-$sh}] $Wd $sh] \
        vpwr_strap [eg::box_um 0 [expr {$H - $sh}] $Wd [expr {$H + $sh}]]]
}

# ------------------------------------------------------------------------
# Ports and wiring, in um, for cell scripts
# ------------------------------------------------------------------------

proc eg::label_port {name index use direction layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    label $name c $layer
    port $name make $index
    port $name index $index
    port $name use $use
    port $name class $direction
}

proc eg::pin {name index direction box} {
    if {[catch {eg::access_tracks $box} message]} {
        error "eg::pin: $name: $message"
    }
    lassign [lmap v $box {eg::steps $v}] x0 y0 x1 y1
    eg::paint_box locali $x0 $y0 $x1 $y1
    eg::label_port $name $index signal $direction locali $x0 $y0 $x1 $y1
}

# ------------------------------------------------------------------------
# Router access to a pin
# ------------------------------------------------------------------------

# The router reaches an li1 pin from met1 through an mcon on a horizontal
# met1 track. Returns the y of every track along which an mcon fits
# inside the pin's li1 box, and refuses a box that no track crosses.
proc eg::access_tracks {box} {
    if {[llength $box] != 4} {
        error "a pin box is {x0 y0 x1 y1}, got '$box'"
    }
    lassign [lmap v $box {eg::steps $v}] x0 y0 x1 y1
    set C     [eg::steps $eg::rule::mcon]
    set pitch [eg::steps $eg::rule::track_pitch_y]
    set first [eg::steps $eg::rule::track_y0]
    if {$x1 - $x0 < $C} {
        error "the pin box '$box' is narrower than an mcon"
    }
    set tracks {}
    set k [expr {int(ceil(double($y0 + $C / 2 - $first) / $pitch))}]
    for {set y [expr {$first + $k * $pitch}]} {$y + $C / 2 <= $y1} {incr y $pitch} {
        lappend tracks [eg::um $y]
    }
    if {$tracks eq ""} {
        error "no met1 track crosses the pin box '$box' with room for an mcon"
    }
    return $tracks
}

# Boxes that met1 of other nets must keep out of, one for each track that
# crosses the pin: the pin's width and a landing pad on the track, grown
# by the met1 spacing. The pad is the larger of the kit's L1M1_PR and
# M1M2_PR, both wide along the track. With room for the mcon pad alone,
# an access point can have no way on from its pad, and the router shorts.
proc eg::access_keepout {box} {
    set tracks [eg::access_tracks $box]
    lassign $box x0 y0 x1 y1
    set half_mcon [expr {$eg::rule::mcon / 2.0}]
    set half_via1 [expr {$eg::rule::via1 / 2.0}]
    set along  [expr {max($eg::rule::m1_mcon_dir, $half_via1 + $eg::rule::m_via1_dir - $half_mcon)
                      + $eg::rule::m1_space}]
    set across [expr {max($half_mcon + $eg::rule::m1_mcon_enc, $half_via1) + $eg::rule::m1_space}]
    set boxes {}
    foreach y $tracks {
        lappend boxes [list [eg::um [eg::steps [expr {$x0 - $along}]]] \
            [eg::um [eg::steps [expr {$y - $across}]]] \
            [eg::um [eg::steps [expr {$x1 + $along}]]] \
            [eg::um [eg::steps [expr {$y + $across}]]]]
    }
    return $boxes
}

proc eg::wire {layer box} {
    if {$layer ni {li1 met1}} {
        error "eg::wire: a cell script wires on li1 or met1, not '$layer'"
    }
    lassign [lmap v $box {eg::steps $v}] x0 y0 x1 y1
    eg::paint_box [dict get {li1 locali met1 metal1} $layer] $x0 $y0 $x1 $y1
}
