# A cell script that draws nothing, for the test that such a cell is not written.
# Called with OUT set: magic -dnull -noconsole -rcfile RC tests/cases/layout_empty_cell.tcl

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root lib laccell.tcl]
kit load sky130A
draw::cell empty_cell
if {[catch {draw::write empty_cell $::env(OUT)} message]} {
    puts "empty cell: $message"
    exit 1
}
puts "empty cell: written"
exit 0
