# ------------------------------------------------------------------------
# build_cell.tcl   draws one cell in Magic and writes its views
# ------------------------------------------------------------------------

set root  $env(EG_ROOT)
set cell  $env(EG_CELL)
set build [file join $root build]

source [file join $root pcells eg.tcl]

foreach dir {mag gds lef drc} {
    file mkdir [file join $build $dir]
}

drc off
eg::begin
cellname rename (UNNAMED) $cell
eg::row_cell
if {[catch {source [file join $root cells $cell $cell.tcl]} message]} {
    puts stderr "build_cell: $cell: $message"
    quit -noprompt
}
if {[dict get $eg::frames $cell] eq ""} {
    puts stderr "build_cell: $cell: the cell script drew no row frame"
    quit -noprompt
}

# Views
select top cell
cd [file join $build mag]
save $cell
gds write [file join $build gds $cell.gds]
lef write [file join $build lef $cell.lef]

# Magic's own rule count, for the designer; signoff is the gate
drc style drc(full)
drc on
drc check
drc catchup
set why [drc listall why]
set report [open [file join $build drc $cell.txt] w]
puts $report $why
close $report

# A lone cell always breaks the tap rules (nwell.4, LU.2, LU.3); the
# kit's tap cell meets them once the cell sits in a row.
set rules {}
foreach {text boxes} $why {
    if {[regexp {\(([^)]+)\)\s*$} $text -> rule]} {
        lappend rules $rule
    }
}
puts "build_cell: $cell done, Magic flags on the lone cell: [lsort -unique $rules]"
quit -noprompt
