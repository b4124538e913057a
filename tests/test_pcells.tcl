# ------------------------------------------------------------------------
# test_pcells.tcl   unit tests of the PCells, run inside Magic
# ------------------------------------------------------------------------

if {[catch {source [file join $env(EG_ROOT) pcells eg.tcl]} message]} {
    puts "FAIL load: $message"
    puts "test_pcells: 0 passed, 1 failed"
    quit -noprompt
}

cellname rename (UNNAMED) test_pcells
eg::begin

# ------------------------------------------------------------------------
# Harness
# ------------------------------------------------------------------------

namespace eval pcell_test {
    variable passed   0
    variable failed   0
    variable next_x   20.0
    variable spacing  20.0
    variable per_um   200

    variable contact_layers {
        nfet_01v8_lvt  {layer ndc names {ndc ndiffc ndcontact}}
        pfet_01v8      {layer pdc names {pdc pdiffc pdcontact}}
        pfet_01v8_hvt  {layer pdc names {pdc pdiffc pdcontact}}
    }
}

proc pcell_test::record {name code message} {
    variable passed
    variable failed
    if {$code == 0} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name: [string map {\n { }} $message]"
    }
}

# Bodies run in their own scope, inside this namespace, with the named
# values as local variables.
proc pcell_test::run {name body args} {
    set lambda [list [dict keys $args] $body ::pcell_test]
    set code [catch {apply $lambda {*}[dict values $args]} message]
    record $name [expr {$code != 0}] $message
}

proc pcell_test::expect {condition reason} {
    if {![uplevel 1 [list expr $condition]]} {
        error $reason
    }
}

# A case passes only when the call raises an error whose text matches.
proc pcell_test::refuses_call {name pattern command} {
    set code [catch {uplevel #0 $command} message]
    if {$code != 1} {
        record $name 1 "accepted, and returned '$message'"
    } elseif {![string match -nocase $pattern $message]} {
        record $name 1 "error '$message' does not match '$pattern'"
    } else {
        record $name 0 {}
    }
}

proc pcell_test::refuses {name pattern settings} {
    refuses_call $name $pattern [list eg::fet {*}[flags $settings]]
}

proc pcell_test::summary {} {
    variable passed
    variable failed
    puts "test_pcells: $passed passed, $failed failed"
}

# ------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------

# Every device goes in its own clear area, so paint queries see one fet.
proc pcell_test::origin {} {
    variable next_x
    variable spacing
    set here [list $next_x 0.0]
    set next_x [expr {$next_x + $spacing}]
    return $here
}

proc pcell_test::settings {args} {
    set settings [dict create device nfet_01v8_lvt w 0.42 l 0.15 fingers 1 \
        contacts both origin [origin]]
    return [dict merge $settings $args]
}

proc pcell_test::flags {settings} {
    set flags {}
    dict for {key value} $settings {
        lappend flags -$key $value
    }
    return $flags
}

proc pcell_test::steps {um} {
    variable per_um
    return [expr {int(round($um * $per_um))}]
}

proc pcell_test::on_grid {um} {
    variable per_um
    set scaled [expr {$um * $per_um}]
    return [expr {abs($scaled - round($scaled)) < 1e-6}]
}

# Numbers anywhere in a nested dict or list
proc pcell_test::numbers {value} {
    if {[llength $value] == 1 && [lindex $value 0] eq $value} {
        if {[string is double -strict $value]} {
            return [list $value]
        }
        return {}
    }
    set found {}
    foreach item $value {
        lappend found {*}[numbers $item]
    }
    return $found
}

# True when paint of the given layer lies inside a box given in um
proc pcell_test::painted {layer box} {
    lassign [lmap value $box {steps $value}] x0 y0 x1 y1
    box values $x0 $y0 $x1 $y1
    select clear
    select area $layer
    set layers [lindex [what -list] 0]
    select clear
    return $layers
}

proc pcell_test::wanted_columns {contacts columns} {
    switch -- $contacts {
        source  {set start 0; set step 2}
        drain   {set start 1; set step 2}
        both    {set start 0; set step 1}
        default {return $contacts}
    }
    set wanted {}
    for {set index $start} {$index < $columns} {incr index $step} {
        lappend wanted $index
    }
    return $wanted
}

# ------------------------------------------------------------------------
# Refused arguments
# ------------------------------------------------------------------------

pcell_test::refuses "width 0.415 um refused" {*width*0.415*} \
    [pcell_test::settings w 0.415]
pcell_test::refuses "zero fingers refused" {*fingers*'0'*} \
    [pcell_test::settings fingers 0]
pcell_test::refuses "unknown device refused" {*unknown device*nokit_fet*} \
    [pcell_test::settings device nokit_fet]
pcell_test::refuses "garbled width refused" {*-w*0.4x2*} \
    [pcell_test::settings w 0.4x2]

foreach option {device w l fingers contacts origin} {
    set settings [pcell_test::settings]
    dict unset settings $option
    pcell_test::refuses "missing -$option refused" "*missing option -$option*" $settings
}

# ------------------------------------------------------------------------
# Limits, from both sides
# ------------------------------------------------------------------------

pcell_test::run "width 0.42 um accepted" {
    set fet [eg::fet {*}[flags [settings w 0.42]]]
    lassign [dict get $fet diff] x0 y0 x1 y1
    expect {[dict get $fet w] == 0.42} "returned width [dict get $fet w]"
    expect {[steps $y1] - [steps $y0] == 84} "diffusion height [expr {$y1 - $y0}] um"
}

pcell_test::refuses "length 0.145 um refused" {*length*0.145*} \
    [pcell_test::settings l 0.145]

pcell_test::run "length 0.15 um accepted" {
    set fet [eg::fet {*}[flags [settings l 0.15]]]
    expect {[dict get $fet l] == 0.15} "returned length [dict get $fet l]"
}

# Least pitch is L + 2 licon_gate + licon, as eg::fet computes it.
foreach {device length} {nfet_01v8_lvt 0.15 pfet_01v8 0.18} {
    set least [expr {[pcell_test::steps $length] \
        + 2 * [pcell_test::steps $eg::rule::licon_gate] \
        + [pcell_test::steps $eg::rule::licon]}]
    set under [eg::um [expr {$least - 1}]]
    set least [eg::um $least]

    pcell_test::refuses "$device pitch $under um refused" "*pitch*$under*" \
        [pcell_test::settings device $device l $length fingers 2 pitch $under]

    pcell_test::run "$device pitch $least um accepted" {
        set fet [eg::fet {*}[flags [settings device $device l $length fingers 2 pitch $least]]]
        set left  [lindex [dict get $fet gates] 0 0]
        set right [lindex [dict get $fet gates] 1 0]
        expect {[dict get $fet pitch] == $least} "returned pitch [dict get $fet pitch]"
        expect {[steps $right] - [steps $left] == [steps $least]} \
            "gates drawn [expr {$right - $left}] um apart"
    } device $device length $length least $least
}

# Poly must pass the diffusion top by gate_endcap.
set reach [eg::um [expr {[pcell_test::steps 0.42] + [pcell_test::steps $eg::rule::gate_endcap]}]]
set short [eg::um [expr {[pcell_test::steps $reach] - 1}]]

pcell_test::refuses "gate top $short um refused" {*gate*} \
    [pcell_test::settings gate_top $short]

pcell_test::run "gate top $reach um accepted" {
    set fet [eg::fet {*}[flags [settings gate_top $reach]]]
    set top [lindex [dict get $fet gates] 0 3]
    expect {[steps $top] == [steps $reach]} "gate reaches $top um"
} reach $reach

pcell_test::refuses "contact column 5 of 4 fingers refused" {*contact column*5*} \
    [pcell_test::settings fingers 4 contacts {0 5}]

pcell_test::run "contact column 4 of 4 fingers accepted" {
    set fet [eg::fet {*}[flags [settings fingers 4 contacts {4}]]]
    expect {[dict get [lindex [dict get $fet columns] 4] contact] == 1} \
        "column 4 is not contacted"
}

# A head's contact keeps polycont_diff_space from the diffusion, which
# here spans y = 0 to 0.42 um.
set clear [eg::um [expr {[pcell_test::steps 0.42] + [pcell_test::steps $eg::rule::licon] / 2 \
    + [pcell_test::steps $eg::rule::polycont_diff_space]}]]
set close [eg::um [expr {[pcell_test::steps $clear] - 1}]]
set below [eg::um [expr {-[pcell_test::steps $clear] + [pcell_test::steps 0.42]}]]

pcell_test::refuses "head at y = $close um refused" {*head*closer*} \
    [pcell_test::settings heads [list [list 0 0 $close]]]

pcell_test::run "head at y = $clear um accepted" {
    set fet [eg::fet {*}[flags [settings heads [list [list 0 0 $clear]]]]]
    expect {[llength [dict get $fet heads]] == 1} "no head drawn"
} clear $clear

pcell_test::run "head at y = $below um, below the diffusion, accepted" {
    set fet [eg::fet {*}[flags [settings heads [list [list 0 0 $below]]]]]
    expect {[lindex [dict get $fet gates] 0 1] < 0} "gate does not reach down to the head"
} below $below

# A pFET head keeps polycont_pdiff_space from its diffusion.
set clear [eg::um [expr {[pcell_test::steps 0.42] + [pcell_test::steps $eg::rule::licon] / 2 \
    + [pcell_test::steps $eg::rule::polycont_pdiff_space]}]]
set close [eg::um [expr {[pcell_test::steps $clear] - 1}]]

foreach device {pfet_01v8 pfet_01v8_hvt} {
    pcell_test::refuses "$device head at y = $close um refused" {*head*closer*0.235*} \
        [pcell_test::settings device $device heads [list [list 0 0 $close]]]

    pcell_test::run "$device head at y = $clear um accepted" {
        set fet [eg::fet {*}[flags [settings device $device heads [list [list 0 0 $clear]]]]]
        expect {[llength [dict get $fet heads]] == 1} "no head drawn"
    } device $device clear $clear
}

# A refused head must leave nothing painted.
pcell_test::run "head on finger 3 of 1 refused before painting" {
    set origin [origin]
    set failed [catch {eg::fet -device nfet_01v8_lvt -w 0.42 -l 0.15 -fingers 1 \
        -contacts both -origin $origin -heads {{3 0 1.0}}} message]
    expect {$failed && [string match {*head finger*3*} $message]} "accepted, or said '$message'"
    lassign $origin x y
    expect {[llength [painted ndiff [list $x $y [expr {$x + 2.0}] [expr {$y + 0.42}]]]] == 0} \
        "diffusion left behind"
}

# ------------------------------------------------------------------------
# Fingers and diffusion columns
# ------------------------------------------------------------------------

foreach device {nfet_01v8_lvt pfet_01v8 pfet_01v8_hvt} {
    foreach fingers {1 2 4} {
        pcell_test::run "$device $fingers fingers" {
            set fet [eg::fet {*}[flags [settings device $device fingers $fingers]]]
            set columns [dict get $fet columns]
            expect {[llength $columns] == $fingers + 1} \
                "[llength $columns] columns for $fingers fingers"
            expect {[llength [dict get $fet gates]] == $fingers} \
                "[llength [dict get $fet gates]] gates for $fingers fingers"
            set index 0
            foreach column $columns {
                set role [expr {$index % 2 ? "drain" : "source"}]
                expect {[dict get $column role] eq $role} \
                    "column $index is a [dict get $column role]"
                incr index
            }
        } device $device fingers $fingers
    }
}

# ------------------------------------------------------------------------
# Contacts, in the dict and in the layout
# ------------------------------------------------------------------------

# The query must see paint before its silence can mean anything.
pcell_test::run "contact query sees paint" {
    lassign [origin] x y
    set inside [list $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]]
    set beside [list [expr {$x + 0.5}] $y [expr {$x + 0.67}] [expr {$y + 0.17}]]
    box values {*}[lmap value $inside {steps $value}]
    paint ndc
    expect {[llength [painted ndc $inside]] > 0} "no ndc found where it was painted"
    expect {[llength [painted ndc $beside]] == 0} "ndc found on bare ground"
}

foreach device {nfet_01v8_lvt pfet_01v8} {
    foreach contacts {source drain both {0 4} {}} {
        pcell_test::run "$device 4 fingers contacts {$contacts}" {
            set fet [eg::fet {*}[flags [settings device $device fingers 4 contacts $contacts]]]
            set wanted [wanted_columns $contacts 5]
            variable contact_layers
            set layer [dict get $contact_layers $device layer]
            set names [dict get $contact_layers $device names]

            set index 0
            foreach column [dict get $fet columns] {
                set expected [expr {$index in $wanted}]
                expect {[dict get $column contact] == $expected} \
                    "column $index contact flag [dict get $column contact]"
                expect {([llength [dict get $column li]] == 4) == $expected} \
                    "column $index li '[dict get $column li]'"

                set found [painted $layer [dict get $column box]]
                if {$expected} {
                    expect {[llength $found] > 0} "column $index has no $layer paint"
                    foreach name $found {
                        expect {$name in $names} "column $index shows layer $name"
                    }
                } else {
                    expect {[llength $found] == 0} "column $index has $found paint"
                }
                incr index
            }
        } device $device contacts $contacts
    }
}

# Terminal boxes by index
pcell_test::run "column and head li1 by index" {
    set fet [eg::fet {*}[flags [settings fingers 2 contacts {0 2} heads {{1 0 -0.5}}]]]
    expect {[eg::column_li $fet 2] eq [dict get [lindex [dict get $fet columns] 2] li]} \
        "column 2 gave '[eg::column_li $fet 2]'"
    expect {[eg::head_li $fet 0] eq [dict get [lindex [dict get $fet heads] 0] li]} \
        "head 0 gave '[eg::head_li $fet 0]'"
}

set fet [eg::fet {*}[pcell_test::flags [pcell_test::settings fingers 2 contacts {0 2} \
    heads {{1 0 -0.5}}]]]
pcell_test::refuses_call "column without contact refused" "*column 1 has no contact*" \
    [list eg::column_li $fet 1]
pcell_test::refuses_call "column past the last refused" "*column '3' is not one of 0 to 2*" \
    [list eg::column_li $fet 3]
pcell_test::refuses_call "column -1 refused" "*column '-1'*" [list eg::column_li $fet -1]
pcell_test::refuses_call "garbled column refused" "*column 'x'*" [list eg::column_li $fet x]
pcell_test::refuses_call "head past the last refused" "*1 heads, so head '1'*" \
    [list eg::head_li $fet 1]
pcell_test::refuses_call "garbled head refused" "*head 'one'*" [list eg::head_li $fet one]

# ------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------

# The area at the left edge is kept clear for this case.
pcell_test::run "returned coordinates on the 0.005 um grid" {
    set fet [eg::fet -device pfet_01v8 -w 0.635 -l 0.1527 -fingers 2 \
        -contacts both -origin {0.1234 5.0} -pitch 0.5013 \
        -heads {{0 0.0123 4.4017} {1 -0.0071 6.0117}}]
    set values [numbers $fet]
    expect {[llength [dict get $fet heads]] == 2} "[llength [dict get $fet heads]] heads"
    expect {[llength $values] > 50} "only [llength $values] numbers in the dict"
    foreach value $values {
        expect {[on_grid $value]} "$value um is off the grid"
    }
    expect {[lindex [dict get $fet diff] 0] == 0.125} \
        "origin 0.1234 um drawn at [lindex [dict get $fet diff] 0] um"
}

# ------------------------------------------------------------------------
# Tap strips
# ------------------------------------------------------------------------

# The least strip holds one contact with its tap enclosure at both ends.
set least [eg::um [expr {[pcell_test::steps $eg::rule::licon] \
    + 2 * [pcell_test::steps $eg::rule::tap_licon_end]}]]
set short [eg::um [expr {[pcell_test::steps $least] - 1}]]

pcell_test::refuses_call "tap strip of $short um refused" "*length $short*" \
    [list eg::tap_strip -kind substrate -length $short -origin [pcell_test::origin]]

pcell_test::run "tap strip of $least um accepted with one contact" {
    set strip [eg::tap_strip -kind substrate -length $least -origin [origin]]
    expect {[dict get $strip contacts] == 1} "[dict get $strip contacts] contacts"
} least $least

pcell_test::refuses_call "tap strip of kind nokind refused" "*well or substrate*nokind*" \
    [list eg::tap_strip -kind nokind -length 1.0 -origin [pcell_test::origin]]
pcell_test::refuses_call "tap strip garbled length refused" "*-length*1.o*" \
    [list eg::tap_strip -kind well -length 1.o -origin [pcell_test::origin]]
pcell_test::refuses_call "tap strip missing -origin refused" "*missing option -origin*" \
    [list eg::tap_strip -kind well -length 1.0]
pcell_test::refuses_call "tap strip direction diagonal refused" "*horizontal or vertical*" \
    [list eg::tap_strip -kind well -length 1.0 -direction diagonal -origin [pcell_test::origin]]

# 1.0 um less two ends of 0.12 um holds two contacts at the 0.34 um pitch.
foreach {kind diff contact} {substrate psubdiff psubdiffcont well nsubdiff nsubdiffcont} {
    foreach direction {horizontal vertical} {
        pcell_test::run "$kind tap strip, $direction, 1.0 um" {
            set strip [eg::tap_strip -kind $kind -length 1.0 -direction $direction \
                -metal 1 -origin [origin]]
            lassign [dict get $strip box] x0 y0 x1 y1
            set along [expr {$direction eq "horizontal" ? $x1 - $x0 : $y1 - $y0}]
            set across [expr {$direction eq "horizontal" ? $y1 - $y0 : $x1 - $x0}]
            expect {abs($along - 1.0) < 1e-9 && abs($across - $eg::rule::tap_width) < 1e-9} \
                "box [dict get $strip box]"
            expect {[dict get $strip contacts] == 2} "[dict get $strip contacts] contacts"
            expect {$diff in [painted $diff [dict get $strip box]]} "no $diff painted"
            expect {$contact in [painted $contact [dict get $strip box]]} "no $contact painted"
            expect {"metal1" in [painted metal1 [dict get $strip met1]]} "no met1 painted"
            set well [dict exists $strip nwell]
            expect {$well == ($kind eq "well")} "nwell returned: $well"
            if {$well} {
                lassign [dict get $strip nwell] wx0 wy0 wx1 wy1
                expect {abs($x0 - $wx0 - $eg::rule::nwell_tap_enc) < 1e-9} \
                    "nwell [dict get $strip nwell] around [dict get $strip box]"
                expect {"nwell" in [painted nwell [list $wx0 $wy0 [expr {$wx0 + 0.01}] [expr {$wy0 + 0.01}]]]} \
                    "no nwell at its corner"
            }
        } kind $kind diff $diff contact $contact direction $direction
    }
}

# ------------------------------------------------------------------------
# Guard rings
# ------------------------------------------------------------------------

set least [eg::um [expr {[pcell_test::steps $eg::rule::licon] \
    + 2 * [pcell_test::steps $eg::rule::tap_licon_side]}]]
set thin [eg::um [expr {[pcell_test::steps $least] - 1}]]

proc pcell_test::inner {} {
    lassign [origin] x y
    return [list [expr {$x + 1.0}] [expr {$y + 1.0}] [expr {$x + 3.0}] [expr {$y + 2.0}]]
}

pcell_test::refuses_call "guard ring $thin um wide refused" "*width $thin*" \
    [list eg::guard_ring -kind substrate -inner [pcell_test::inner] -width $thin]
pcell_test::run "guard ring $least um wide accepted" {
    set ring [eg::guard_ring -kind substrate -inner [inner] -width $least]
    expect {[dict get $ring contacts] > 0} "no contacts"
} least $least
pcell_test::refuses_call "guard ring around an empty box refused" "*empty*" \
    [list eg::guard_ring -kind well -inner {1.0 1.0 1.0 2.0}]
pcell_test::refuses_call "guard ring around a 0.165 um wide box refused" "*narrower than one contact*" \
    [list eg::guard_ring -kind well -inner {1.0 1.0 1.165 2.0}]
pcell_test::run "guard ring around a 0.17 um wide box has contacts at bottom and top" {
    lassign [origin] x y
    set ring [eg::guard_ring -kind substrate -inner [list $x $y [expr {$x + 0.17}] [expr {$y + 0.1}]]]
    expect {[dict get $ring contacts] == 2} "[dict get $ring contacts] contacts"
}
pcell_test::refuses_call "guard ring of kind nokind refused" "*well or substrate*nokind*" \
    [list eg::guard_ring -kind nokind -inner [pcell_test::inner]]
pcell_test::refuses_call "guard ring garbled inner box refused" "*inner*" \
    [list eg::guard_ring -kind well -inner {1.0 1.0 3.0}]

# Around a 2.0 by 1.0 um box: six contacts on the bottom and top each,
# two on each side between the corners, and none in a corner.
foreach {kind diff contact} {substrate psubdiff psubdiffcont well nsubdiff nsubdiffcont} {
    pcell_test::run "$kind guard ring around 2.0 by 1.0 um" {
        set inner [inner]
        set ring [eg::guard_ring -kind $kind -inner $inner]
        expect {[dict get $ring contacts] == 16} "[dict get $ring contacts] contacts"
        lassign $inner ix0 iy0 ix1 iy1
        lassign [dict get $ring outer] ox0 oy0 ox1 oy1
        expect {abs($ix0 - $ox0 - $eg::rule::tap_width) < 1e-9} "outer box [dict get $ring outer]"
        foreach corner [list [list $ox0 $oy0 $ix0 $iy0] [list $ix1 $oy0 $ox1 $iy0] \
                [list $ox0 $iy1 $ix0 $oy1] [list $ix1 $iy1 $ox1 $oy1]] {
            expect {$diff in [painted $diff $corner]} "no $diff at corner $corner"
            expect {$contact ni [painted $contact $corner]} "contact in corner $corner"
        }
        expect {$diff ni [painted $diff [list [expr {$ix0 + 0.01}] [expr {$iy0 + 0.01}] \
            [expr {$ix1 - 0.01}] [expr {$iy1 - 0.01}]]]} "tap inside the ring"
        expect {[dict exists $ring nwell] == ($kind eq "well")} "nwell returned wrongly"
    } kind $kind diff $diff contact $contact
}

# ------------------------------------------------------------------------
# Via stacks
# ------------------------------------------------------------------------

proc pcell_test::at {width height} {
    lassign [origin] x y
    return [list $x $y [expr {$x + $width}] [expr {$y + $height}]]
}

pcell_test::refuses_call "via stack from met2 down to li1 refused" "*cannot stack*" \
    [list eg::via_stack -from met2 -to li1 -box [pcell_test::at 1.0 1.0]]
pcell_test::refuses_call "via stack to nokit metal refused" "*cannot stack*" \
    [list eg::via_stack -from li1 -to met9 -box [pcell_test::at 1.0 1.0]]
pcell_test::refuses_call "via stack garbled box refused" "*box*" \
    [list eg::via_stack -from li1 -to met1 -box {0 0 1.0}]

# The least box holds one cut with the wider enclosure along its long side:
# mcon 0.17 um with 0.06 and 0.03 um, via1 0.26 um with 0.03 and 0 um.
foreach {from to width height cut} {
    li1  met1 0.29 0.23 mcon
    met1 met2 0.32 0.26 via1
    li1  met2 0.32 0.26 via1
} {
    pcell_test::run "via stack $from to $to in $width by $height um" {
        set stack [eg::via_stack -from $from -to $to -box [at $width $height]]
        expect {[dict exists $stack $cut]} "no $cut returned: $stack"
    } from $from to $to width $width height $height cut $cut
    foreach {narrow low} [list [expr {$width - 0.005}] $height $width [expr {$height - 0.005}]] {
        pcell_test::refuses_call "via stack $from to $to in $narrow by $low um refused" \
            "*holds no*" [list eg::via_stack -from $from -to $to -box [pcell_test::at $narrow $low]]
    }
}

pcell_test::run "via stack refused at via1 leaves nothing painted" {
    set box [at 0.315 0.26]
    set failed [catch {eg::via_stack -from li1 -to met2 -box $box} message]
    expect {$failed && [string match {*holds no via1*} $message]} "accepted, or said '$message'"
    foreach layer {locali mcon metal1} {
        expect {[llength [painted $layer $box]] == 0} "$layer left behind"
    }
}

pcell_test::run "via stack li1 to met2 paints every level" {
    set box [at 0.32 0.26]
    set stack [eg::via_stack -from li1 -to met2 -box $box]
    # Magic reports mcon by its long name, viali
    foreach {layer name} {locali locali mcon viali metal1 metal1 via1 via1 metal2 metal2} {
        expect {$name in [painted $layer $box]} "no $layer painted"
    }
}

# ------------------------------------------------------------------------
# Row frame margins
# ------------------------------------------------------------------------

# A 5-site frame is 2.30 um wide. The first gate lies 0.285 um right of
# the origin (diffusion end, licon and its gate spacing), so a gate
# exactly gate_edge_min from the left edge starts at x = 0.275 um, and
# one finger of L = 0.15 um exactly that far from the right edge starts
# at x = 1.305 um.
proc pcell_test::framed {args} {
    set settings [dict create device nfet_01v8_lvt w 0.42 l 0.15 fingers 1 \
        contacts both origin [list 0.275 $eg::rule::nfet_bottom]]
    return [flags [dict merge $settings $args]]
}

load frame_test -silent
eg::begin
eg::row_frame -sites 5

set nfet_y $eg::rule::nfet_bottom
set pfet_y $eg::rule::pfet_bottom
foreach {device y} [list nfet_01v8_lvt $nfet_y pfet_01v8 $pfet_y pfet_01v8_hvt $pfet_y] {
    foreach {side x_at x_past} {left 0.275 0.270 right 1.305 1.310} {
        pcell_test::run "$device gate at gate_edge_min from the $side edge accepted" {
            eg::fet {*}[framed device $device origin [list $x $y]]
        } device $device x $x_at y $y
        pcell_test::refuses_call "$device gate 5 nm inside gate_edge_min at the $side edge refused" \
            "*0.555 um from the $side side edge*gate_edge_min*" \
            [list eg::fet {*}[pcell_test::framed device $device origin [list $x_past $y]]]
    }
}

# Every finger is held to the margin, not only the first
pcell_test::run "last of two fingers at gate_edge_min from the right edge accepted" {
    eg::fet {*}[framed fingers 2 pitch 0.43 origin {0.875 0.37}]
}
pcell_test::refuses_call "last of two fingers 5 nm inside gate_edge_min refused" \
    "*x = 1.595 um is 0.555 um from the right side edge*" \
    [list eg::fet {*}[pcell_test::framed fingers 2 pitch 0.43 origin {0.88 0.37}]]

# Finger caps and band floors
foreach {device y w_at w_past top bottom} [list \
    nfet_01v8_lvt $nfet_y 0.52  0.525 nfet_top_max nfet_bottom \
    pfet_01v8     $pfet_y 0.675 0.68  pfet_top_max pfet_bottom \
    pfet_01v8_hvt $pfet_y 0.675 0.68  pfet_top_max pfet_bottom] {
    pcell_test::run "$device of $w_at um up to $top accepted" {
        eg::fet {*}[framed device $device w $w origin [list 0.275 $y]]
    } device $device w $w_at y $y
    pcell_test::refuses_call "$device of $w_past um, 5 nm above $top, refused" \
        "*reaching y = *above $top*" \
        [list eg::fet {*}[pcell_test::framed device $device w $w_past origin [list 0.275 $y]]]
    pcell_test::refuses_call "$device 5 nm below $bottom refused" \
        "*starting at y = *below $bottom*" \
        [list eg::fet {*}[pcell_test::framed device $device origin [list 0.275 [expr {$y - 0.005}]]]]
}

pcell_test::run "a fet refused by the frame leaves nothing painted" {
    load frame_clean -silent
    eg::begin
    eg::row_frame -sites 5
    set failed [catch {eg::fet {*}[framed origin {0.27 0.37}]} message]
    expect {$failed} "accepted"
    expect {[llength [painted ndiff {0.0 0.3 2.3 1.0}]] == 0} "ndiff left behind"
    expect {[llength [painted nfetlvt {0.0 0.3 2.3 1.0}]] == 0} "gate left behind"
}

pcell_test::run "a fet in a row cell before its frame refused, and accepted after it" {
    load frame_later -silent
    eg::begin
    eg::row_cell
    set failed [catch {eg::fet {*}[framed]} message]
    expect {$failed && [string match {*without its frame*} $message]} "accepted, or said '$message'"
    eg::row_frame -sites 5
    eg::fet {*}[framed]
}

# The frame belongs to the cell that drew it
pcell_test::run "a cell without a frame takes no margins" {
    load frame_none -silent
    eg::begin
    eg::fet {*}[framed origin {0.0 0.0} w 2.0]
}

pcell_test::refuses_call "frame of 2 sites refused" "*2 sites*under the 3*" \
    {eg::row_frame -sites 2}
pcell_test::refuses_call "frame of a garbled width refused" "*whole number*" \
    {eg::row_frame -sites 3x}
pcell_test::run "frame of 3 sites accepted" {
    load frame_three -silent
    eg::begin
    set frame [eg::row_frame -sites 3]
    expect {[dict get $frame width] == 1.380} "width [dict get $frame width]"
}

load test_pcells -silent

# ------------------------------------------------------------------------
# Poly bars
# ------------------------------------------------------------------------

# Two fingers of 0.42 um from y = 0 end at 0.42, so a bar 0.33 um tall
# clears poly_diff_space from y = 0.66 (centre) and not from 0.655.
pcell_test::run "bar 0.075 um above the diffusion accepted and painted" {
    set fet [eg::fet {*}[flags [settings fingers 2 heads {{1 0 0.695}} bars {{0 1 0.66}}]]]
    lassign [lindex [dict get $fet bars] 0] x0 y0 x1 y1
    lassign [lindex [dict get $fet gates] 0] g0
    lassign [lindex [dict get $fet gates] 1] - - g1
    expect {$y0 == 0.495 && $y1 == 0.825} "bar from y $y0 to $y1"
    expect {$x0 == $g0 && $x1 == $g1} "bar from x $x0 to $x1, gates from $g0 to $g1"
    expect {"poly" in [painted poly [list [expr {$x1 - 0.01}] 0.5 $x1 0.82]]} "no poly at the bar's end"
}
pcell_test::refuses "bar 0.07 um above the diffusion refused" "*bar at y = 0.655*closer*" \
    [pcell_test::settings fingers 2 heads {{1 0 0.695}} bars {{0 1 0.655}}]
pcell_test::refuses "bar beyond the gate poly refused" "*beyond the gate poly*" \
    [pcell_test::settings fingers 2 bars {{0 1 0.8}}]
pcell_test::refuses "bar from right to left refused" "*left to right*" \
    [pcell_test::settings fingers 2 heads {{1 0 0.695}} bars {{1 0 0.66}}]
pcell_test::refuses "bar past the last finger refused" "*bar finger '2'*" \
    [pcell_test::settings fingers 2 heads {{1 0 0.695}} bars {{0 2 0.66}}]
pcell_test::refuses "garbled bar refused" "*a bar is*" \
    [pcell_test::settings fingers 2 bars {{0 1}}]

# ------------------------------------------------------------------------
# Router access to pins
# ------------------------------------------------------------------------

# Track y = 1.19 takes an mcon from 1.105 to 1.275.
pcell_test::run "pin box that just holds an mcon on a track" {
    expect {[eg::access_tracks {0.0 1.105 0.17 1.275}] eq {1.190}} \
        "tracks '[eg::access_tracks {0.0 1.105 0.17 1.275}]'"
    expect {[eg::access_tracks {0.0 0.465 0.17 1.975}] eq {0.850 1.190 1.530 1.870}} \
        "tracks '[eg::access_tracks {0.0 0.465 0.17 1.975}]'"
}
pcell_test::refuses_call "pin box a grid step short below refused" "*no met1 track*" \
    {eg::access_tracks {0.0 1.11 0.17 1.275}}
pcell_test::refuses_call "pin box a grid step short above refused" "*no met1 track*" \
    {eg::access_tracks {0.0 1.105 0.17 1.27}}
pcell_test::refuses_call "pin box narrower than an mcon refused" "*narrower than an mcon*" \
    {eg::access_tracks {0.0 1.0 0.165 1.33}}
pcell_test::refuses_call "garbled pin box refused" "*pin box*" {eg::access_tracks {0.0 1.0 0.17}}

# The M1M2_PR pad, 0.32 um along the track and 0.26 um across it, is the
# larger, and met1 keeps 0.14 um from it.
pcell_test::run "keep-out of a head-row pin" {
    set boxes [eg::access_keepout {0.215 1.0 0.57 1.33}]
    expect {$boxes eq {{0.000 0.920 0.785 1.460}}} "keep-out '$boxes'"
}

pcell_test::run "pin without a track refused before anything is painted" {
    load pin_off_track -silent
    eg::begin
    set failed [catch {eg::pin Z 1 input {0.0 0.465 0.31 0.795}} message]
    expect {$failed && [string match {*Z: no met1 track*} $message]} "accepted, or said '$message'"
    expect {[llength [painted locali {0.0 0.465 0.31 0.795}]] == 0} "li1 left behind"
}

load test_pcells -silent

# ------------------------------------------------------------------------
# Result
# ------------------------------------------------------------------------

pcell_test::summary
quit -noprompt
