# ------------------------------------------------------------------------
# lib.tcl   file and ngspice helpers of the project's tests
# ------------------------------------------------------------------------

namespace eval tests {}

proc tests::read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc tests::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Library group {name body} of a Liberty file, or an error that names it
proc tests::read_liberty {path} {
    if {![file readable $path]} {
        error "cannot read Liberty file $path"
    }
    if {[catch {liberty::read $path} library]} {
        error "$path: $library"
    }
    return $library
}

# Numbers of a comma-separated Liberty list, or an error that names the
# word that is not one
proc tests::numbers {text context} {
    set result {}
    foreach word [split $text ,] {
        set word [string trim $word]
        if {![char::is_number $word]} {
            error "$context: '$word' is not a number"
        }
        lappend result $word
    }
    return $result
}

# Runs deck in folder and returns {results origin}, where results maps each
# key of the lines "word key value" to its value. A deck identical to the
# last one in folder reuses its results, so that the cases of a test load
# the models once.
proc tests::simulate {folder deck word keys} {
    set saved [file join $folder results.txt]
    set deck_path [file join $folder deck.sp]
    if {[file readable $saved] && [file readable $deck_path]
            && [read_text $deck_path] eq $deck} {
        return [list [read_text $saved] "reused from $folder"]
    }

    file mkdir $folder
    file delete $saved
    write_text [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    write_text $deck_path $deck
    set command {cd "$1" && exec ngspice -b deck.sp >ngspice.log 2>&1}
    if {[catch {exec sh -c $command sh $folder} message]} {
        char::fail "ngspice failed: $message (log: $folder/ngspice.log)"
    }
    set found [char::results [file join $folder ngspice.log] $word $keys 1]
    set results [dict map {key value} $found {lindex $value 0}]
    write_text $saved $results
    return [list $results "simulated in $folder"]
}

# Prints value against estimate and returns 1 where their ratio lies
# outside 1 / band to band, or the estimate is not positive
proc tests::compare {label estimate value name unit band} {
    if {$estimate <= 0} {
        puts [format "FAIL %-24s estimate %.4g %s is not positive" $label $estimate $unit]
        return 1
    }
    set ratio [expr {$value / $estimate}]
    set line [format "%-24s estimate %9.4g %s   %s %9.4g %s   ratio %.3f" \
        $label $estimate $unit $name $value $unit $ratio]
    if {$ratio < 1.0 / $band || $ratio > $band} {
        puts [format "FAIL %s, outside %.3f to %.3f" $line [expr {1.0 / $band}] $band]
        return 1
    }
    puts "     $line"
    return 0
}
