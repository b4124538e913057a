# ------------------------------------------------------------------------
# liberty_read.tcl   small Liberty reader for the Verilog generator
# ------------------------------------------------------------------------

# A group is {type arguments body}, its body a list of items, each
# {group TYPE ARGUMENTS BODY} or {attribute NAME VALUE}. Anything that is
# not Liberty's group and attribute syntax is an error.

namespace eval liberty {}

proc liberty::tokens {text} {

    # Comments and continuations keep their line breaks for the messages
    while {[regexp -indices {/\*.*?\*/} $text span]} {
        set comment [string range $text {*}$span]
        set text [string replace $text {*}$span \
            " [string repeat \n [regexp -all \n $comment]]"]
    }
    regsub -all {\\(\n)} $text " \\1" text
    set tokens {}
    set position 0
    set length [string length $text]
    while {$position < $length} {
        set rest [string range $text $position end]
        if {[regexp {^\s+} $rest match]} {
        } elseif {[regexp {^"[^"]*"} $rest match]} {
            lappend tokens [list string [string range $match 1 end-1]]
        } elseif {[regexp {^[-+A-Za-z0-9_.!&|^'*\[\]]+} $rest match]} {
            lappend tokens [list word $match]
        } elseif {[regexp {^[{}():;,]} $rest match]} {
            lappend tokens [list $match $match]
        } else {
            set line [llength [split [string range $text 0 $position] \n]]
            error "liberty: cannot read line $line at '[string range $rest 0 20]'"
        }
        incr position [string length $match]
    }
    return $tokens
}

proc liberty::parse_body {tokensVar indexVar closing} {
    upvar $tokensVar tokens $indexVar index
    set body {}
    while 1 {
        if {$index >= [llength $tokens]} {
            if {$closing} {
                error "liberty: a group is not closed"
            }
            return $body
        }
        lassign [lindex $tokens $index] kind name
        if {$kind eq "\}"} {
            if {!$closing} {
                error "liberty: '\}' closes no group"
            }
            incr index
            return $body
        }
        if {$kind ne "word"} {
            error "liberty: expected a name, found '$name'"
        }
        incr index
        lassign [lindex $tokens $index] kind
        if {$kind eq ":"} {
            incr index
            set value {}
            while {[lindex $tokens $index 0] ni {; \}} && $index < [llength $tokens]} {
                lappend value [lindex $tokens $index 1]
                incr index
            }
            if {[lindex $tokens $index 0] eq ";"} {
                incr index
            }
            lappend body [list attribute $name [join $value " "]]
        } elseif {$kind eq "("} {
            incr index
            set arguments {}
            while {[lindex $tokens $index 0] ne ")"} {
                if {$index >= [llength $tokens]} {
                    error "liberty: '$name (' is not closed"
                }
                if {[lindex $tokens $index 0] ne ","} {
                    lappend arguments [lindex $tokens $index 1]
                }
                incr index
            }
            incr index
            if {[lindex $tokens $index 0] eq "\{"} {
                incr index
                lappend body [list group $name $arguments [parse_body tokens index 1]]
            } else {
                if {[lindex $tokens $index 0] eq ";"} {
                    incr index
                }
                lappend body [list attribute $name $arguments]
            }
        } else {
            error "liberty: '$name' is followed by '[lindex $tokens $index 1]'"
        }
    }
}

proc liberty::read {path} {
    set handle [open $path]
    set text [::read $handle]
    close $handle
    set tokens [tokens $text]
    set index 0
    set body [parse_body tokens index 0]
    set libraries [groups $body library]
    if {[llength $libraries] != 1} {
        error "liberty: $path holds [llength $libraries] library groups, not one"
    }
    return [lindex $libraries 0]
}

# Items of a body that are groups of one type, as {arguments body}
proc liberty::groups {body type} {
    set result {}
    foreach item $body {
        if {[lindex $item 0] eq "group" && [lindex $item 1] eq $type} {
            lappend result [lrange $item 2 3]
        }
    }
    return $result
}

# Value of an attribute, or the default when absent
proc liberty::attribute {body name {default ""}} {
    foreach item $body {
        if {[lindex $item 0] eq "attribute" && [lindex $item 1] eq $name} {
            return [lindex $item 2]
        }
    }
    return $default
}
