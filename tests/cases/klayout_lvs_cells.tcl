# Draws the small ihp-sg13g2 cells that the KLayout LVS tests compare with
# the lvs_*.spice schematics beside this file. Its last line is "lvs cells: drawn".
# Called with OUT set: magic -dnull -noconsole -rcfile RC tests/cases/klayout_lvs_cells.tcl

set status 1
if {[catch {
    set here [file dirname [file normalize [info script]]]
    set root [file dirname [file dirname $here]]
    source [file join $root lib laccell.tcl]
    laccell_tech ihp-sg13g2
    kit load ihp-sg13g2

    # ONE ROW: an NMOS of two fingers and a PMOS of one
    draw::cell lvs_row
    set devices {
        MN nfet vss in out 1.0 0.13 2
        MP pfet vdd in out 2.0 0.13 1
    }
    set cell [row::draw $devices {in out vdd vss} {in out vdd vss}]
    draw::write lvs_row $::env(OUT) [dict get $cell box]

    # ONE MIM UNIT
    draw::cell lvs_cap
    set unit [unitcap::draw 0 0 {w 4.0 l 4.0}]
    set layers [dict get $unit layers]
    draw::pin top [dict get $layers mesh] {*}[dict get $unit mesh_x] 1
    draw::pin bot [dict get $layers tab] {*}[dict get $unit tab] 2
    draw::write lvs_cap $::env(OUT) [dict get $unit box]

    # TWO UNITS on one top-plate mesh, each bottom plate a port of its own
    draw::cell lvs_pair
    set pitch [kit get style.unitcap.pitch]
    set left [unitcap::draw 0 0 {w 4.0 l 4.0}]
    set right [unitcap::draw $pitch 0 {w 4.0 l 4.0}]
    draw::pin top [dict get $layers mesh] {*}[dict get $left mesh_x] 1
    draw::pin b1 [dict get $layers tab] {*}[dict get $left tab] 2
    draw::pin b2 [dict get $layers tab] {*}[dict get $right tab] 3
    draw::write lvs_pair $::env(OUT) [list 0 0 [expr {2 * $pitch}] $pitch]

    # A UNIT AND A DUMMY whose plates are tied to vss, each on its own mesh
    draw::cell lvs_dummy
    set unit [unitcap::draw 0 0 {w 4.0 l 4.0 arms {}}]
    set dummy [unitcap::draw $pitch 0 {w 4.0 l 4.0 tie 1 arms {}}]
    draw::pin top [dict get $layers mesh] {*}[dict get $unit mesh_x] 1
    draw::pin bot [dict get $layers tab] {*}[dict get $unit tab] 2
    draw::pin vss [dict get $layers mesh] {*}[dict get $dummy mesh_x] 3
    draw::write lvs_dummy $::env(OUT) [list 0 0 [expr {2 * $pitch}] $pitch]
    set status 0
} message]} {
    puts "lvs cells: $message"
} else {
    puts "lvs cells: drawn"
}
exit $status
