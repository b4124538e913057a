# ------------------------------------------------------------------------
# draw_bare.tcl   a cell script drawn without the frame margins
# ------------------------------------------------------------------------

# Draws the cell script EG_SCRIPT as EG_CELL into EG_GDS with the margin
# check of eg::fet replaced by one that accepts everything, as a script
# painting its transistors by hand would. The layout is otherwise the
# PCells' own.

source [file join $env(EG_ROOT) pcells eg.tcl]
proc eg::fet_in_frame {args} {}

drc off
cellname rename (UNNAMED) $env(EG_CELL)
eg::begin
if {[catch {source $env(EG_SCRIPT)} message]} {
    puts "draw_bare: $message"
    exit 1
}
select top cell
gds write $env(EG_GDS)

drc style drc(full)
drc on
drc check
drc catchup
puts "draw_bare: Magic flags [drc listall why]"
quit -noprompt
