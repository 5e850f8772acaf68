# Draws one cell in Magic from its layout script, which writes .mag, .gds and .lef.
# Called as: magic -dnull -noconsole -rcfile RC scripts/magic_cell.tcl with KIT, CELL and OUT set.
# Its last line is "magic_cell: wrote CELL" only when every view was written.

set status 0
if {[catch {
    set root [file dirname [file dirname [file normalize [info script]]]]
    source [file join $root lib laccell.tcl]
    laccell_env {KIT CELL OUT}
    laccell_tech $::env(KIT)
    set argv [list $::env(KIT) $::env(OUT)]
    source [file join $root cells $::env(CELL).tcl]
    laccell_written $::env(OUT) $::env(CELL) {mag gds lef}
} message]} {
    puts stderr "magic_cell: $message"
    puts stderr $::errorInfo
    set status 1
} else {
    puts "magic_cell: wrote $::env(CELL)"
}
exit $status
