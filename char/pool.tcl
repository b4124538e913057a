# ------------------------------------------------------------------------
# pool.tcl   job pool of single-threaded ngspice runs
# ------------------------------------------------------------------------

namespace eval pool {
    variable queue    {}
    variable running  0
    variable workers  1
    variable jobs     [dict create]
    variable done     0
    variable launcher {}
}

# Failure messages by unit, the folder above each job's own
set failures [dict create]

# Workers from CHAR_JOBS, else one per core
proc pool::workers_from_env {} {
    variable workers
    if {[info exists ::env(CHAR_JOBS)]} {
        set workers $::env(CHAR_JOBS)
    } else {
        set workers [exec nproc]
    }
    if {![string is integer -strict $workers] || $workers < 1} {
        puts stderr "char: CHAR_JOBS must be a whole number of workers, not '$workers'"
        exit 2
    }
}

# Waits until every queued job has finished
proc pool::wait {} {
    variable running
    if {$running > 0} {
        vwait pool::done
    }
}

# A job is a folder holding deck.sp, and a script run with its folder
# when ngspice has exited 0
proc pool::add {folder deck script} {
    variable queue
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $handle
    set handle [open [file join $folder deck.sp] w]
    puts -nonewline $handle $deck
    close $handle
    lappend queue [list $folder $script]
    start
}

proc pool::start {} {
    variable queue
    variable running
    variable workers
    variable launcher
    while {$running < $workers && [llength $queue]} {
        set queue [lassign $queue job]
        lassign $job folder script
        set command "cd \"\$1\" && exec $launcher ngspice -b deck.sp >ngspice.log 2>&1"
        set channel [open |[list sh -c $command sh $folder] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list pool::finish $channel $folder $script]
        incr running
    }
}

proc pool::finish {channel folder script} {
    variable running
    variable done
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    incr running -1
    if {$status} {
        set first ""
        catch {
            set handle [open [file join $folder ngspice.log]]
            regexp -line {^.*[Ee]rror.*$} [read $handle] first
            close $handle
        }
        job_failed $folder "ngspice failed: [string trim "$first ($message)"] (log: $folder/ngspice.log)"
    } elseif {[catch {uplevel #0 [list {*}$script $folder]} message options]} {
        set message [char::reason $message $options]
        job_failed $folder $message
    }
    start
    if {$running == 0} {
        set done 1
    }
}

proc pool::job_failed {folder message} {
    set unit [file dirname $folder]
    dict lappend ::failures $unit $message
}
