# Draws one cell in Magic from its layout script, which writes .mag, .gds and .lef.
# Called as: magic -dnull -noconsole -rcfile RC scripts/magic_cell.tcl with KIT, CELL and OUT set.

set status 0
if {[catch {
    set root [file dirname [file dirname [file normalize [info script]]]]
    source [file join $root lib laccell.tcl]
    laccell_env {KIT CELL OUT}
    set argv [list $::env(KIT) $::env(OUT)]
    source [file join $root cells $::env(KIT) $::env(CELL).tcl]
} message]} {
    puts stderr "magic_cell: $message"
    puts stderr $::errorInfo
    set status 1
}
exit $status
