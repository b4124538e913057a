#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# block_worst.tcl   block worst paths against arrivals at every output
# ------------------------------------------------------------------------

# Each sub-block's worst path in a report of block/sta.tcl must end at
# the latest arrival of its outputs in a report of tests/block_arrivals.tcl.
# Both print times to 0.1 ns, so equal times may differ by half of that.

set rounding 0.05

source [file join [file dirname [file dirname [file normalize [info script]]]] tests lib.tcl]

proc fail {message} {
    puts "block_worst: $message"
    exit 1
}

proc read_lines {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    return [split [string trimright [tests::read_text $path] \n] \n]
}

proc positive {value where} {
    if {![string is double -strict $value] || $value <= 0} {
        fail "$where: '$value' is not a positive time"
    }
    return $value
}

# Sub-block prefix of a port name (add of add_s[7])
proc prefix {port} {
    if {![regexp {^([A-Za-z0-9]+)_} $port -> name]} {
        fail "port $port has no sub-block prefix"
    }
    return $name
}

# ------------------------------------------------------------------------
# Worst paths of the timing report
# ------------------------------------------------------------------------

# prefix -> {block from to delay}, and the settings line
proc read_worst {path} {
    set worst [dict create]
    set settings ""
    set corner ""
    set number 0
    foreach line [read_lines $path] {
        incr number
        set where "$path:$number"
        if {[string match "Startpoint:*" $line]} {
            break
        }
        if {[string match "# input slew *" $line]} {
            set settings $line
            continue
        }
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set pattern {^(\S+) (\S+) from (\S+) to (\S+): (\S+) ns through \d+ cells, \S+ kHz$}
        if {![regexp $pattern $line -> line_corner block from to delay]} {
            fail "$where: cannot read '$line'"
        }
        if {$corner ne "" && $line_corner ne $corner} {
            fail "$where: corner $line_corner after $corner"
        }
        set corner $line_corner
        set name [prefix $from]
        if {[prefix $to] ne $name} {
            fail "$where: $block runs from $from to $to, across two sub-blocks"
        }
        if {[dict exists $worst $name]} {
            fail "$where: a second worst path of the ports ${name}_*"
        }
        dict set worst $name [list $block $from $to [positive $delay $where]]
    }
    if {![dict size $worst]} {
        fail "$path gives no worst path"
    }
    if {$settings eq ""} {
        fail "$path gives no input slew and output load"
    }
    return [list $worst $settings]
}

# ------------------------------------------------------------------------
# Arrivals of the report_checks report
# ------------------------------------------------------------------------

# output port -> arrival, and the settings line
proc read_arrivals {path} {
    set arrivals [dict create]
    set settings ""
    set endpoint ""
    set arrival ""
    set inside 0
    set number 0
    foreach line [concat [read_lines $path] [list "Startpoint: end"]] {
        incr number
        set where "$path:$number"
        set trimmed [string trim $line]
        if {[string match "Startpoint:*" $trimmed]} {
            if {$inside} {
                if {$endpoint eq "" || $arrival eq ""} {
                    fail "$where: the path before this line has no endpoint or no arrival"
                }
                if {[dict exists $arrivals $endpoint]} {
                    fail "$where: a second path to $endpoint"
                }
                dict set arrivals $endpoint $arrival
            }
            set inside 1
            set endpoint ""
            set arrival ""
            continue
        }
        if {$trimmed eq "No paths found."} {
            fail "$where: report_checks found no path"
        }
        if {!$inside} {
            if {[string match "# input slew *" $line]} {
                set settings $line
            } elseif {$trimmed ne "" && [string index $trimmed 0] ne "#"} {
                fail "$where: cannot read '$line'"
            }
            continue
        }
        if {[string match "Endpoint:*" $trimmed]} {
            if {$endpoint ne "" || ![regexp {^Endpoint: (\S+) \(output port\)$} $trimmed -> endpoint]} {
                fail "$where: cannot read '$line'"
            }
        } elseif {[regexp {data arrival time} $trimmed]} {
            if {$arrival ne "" || ![regexp {^(\S+) +data arrival time$} $trimmed -> arrival]} {
                fail "$where: cannot read '$line'"
            }
            positive $arrival $where
        }
    }
    if {![dict size $arrivals]} {
        fail "$path gives no arrival"
    }
    if {$settings eq ""} {
        fail "$path gives no input slew and output load"
    }
    return [list $arrivals $settings]
}

# ------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh tests/block_worst.tcl TIMING_REPORT ARRIVALS_REPORT"
    exit 2
}
lassign $argv timing_path arrivals_path
lassign [read_worst $timing_path] worst worst_settings
lassign [read_arrivals $arrivals_path] arrivals arrival_settings
if {$worst_settings ne $arrival_settings} {
    fail "the reports differ in their settings: '$worst_settings' and '$arrival_settings'"
}

set latest [dict create]
dict for {port arrival} $arrivals {
    set name [prefix $port]
    if {![dict exists $worst $name]} {
        fail "$timing_path gives no worst path of the ports ${name}_*, which $port is one of"
    }
    if {![dict exists $latest $name] || $arrival > [lindex [dict get $latest $name] 1]} {
        dict set latest $name [list $port $arrival]
    }
}

set problems 0
dict for {name path} $worst {
    lassign $path block from to delay
    if {![dict exists $latest $name]} {
        fail "$arrivals_path gives no arrival at an output ${name}_* of the $block"
    }
    if {![dict exists $arrivals $to]} {
        fail "$arrivals_path gives no arrival at $to, where the $block's worst path ends"
    }
    lassign [dict get $latest $name] port arrival
    set own [dict get $arrivals $to]
    if {$arrival - $delay > $rounding} {
        puts "block_worst: the $block's worst path, $from to $to, takes $delay ns, but $port arrives at $arrival ns"
        incr problems
    } elseif {abs($own - $delay) > $rounding} {
        puts "block_worst: the $block's worst path, $from to $to, takes $delay ns, but $to arrives at $own ns"
        incr problems
    } else {
        puts "block_worst: the $block's worst path ends at $to at $delay ns, the latest of its outputs"
    }
}
if {$problems} {
    fail "$problems sub-blocks have a worst path shorter or longer than their latest arrival"
}
