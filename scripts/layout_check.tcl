# Runs the array layout check in Magic on a drawn cell.
# Called as: magic -dnull -noconsole -rcfile RC scripts/layout_check.tcl with KIT, CELL, LAYOUT and PLAN set.
# PLAN is a Tcl file that defines layout_plan, which returns the plan that check::units takes.

set status 1
if {[catch {
    set root [file dirname [file dirname [file normalize [info script]]]]
    source [file join $root lib laccell.tcl]
    laccell_env {KIT CELL LAYOUT PLAN}
    laccell_tech $::env(KIT)
    kit load $::env(KIT)
    source [file normalize $::env(PLAN)]
    set plan [layout_plan]
    set layout [file normalize $::env(LAYOUT)]
    if {![file isfile $layout]} {
        error "layout check: no layout $layout"
    }
    switch -- [file extension $layout] {
        .mag {
            magic::path search [file dirname $layout]
            magic::load [file rootname [file tail $layout]]
        }
        .gds {
            magic::gds read $layout
            magic::load $::env(CELL)
        }
        default {error "layout check: $layout is neither .mag nor .gds"}
    }
    if {[magic::cellname list self] ne $::env(CELL)} {
        error "layout check: $layout holds no cell $::env(CELL)"
    }
    magic::snap internal
    magic::units internal
    lassign [check::array $::env(CELL) [file join [file dirname $layout] check_$::env(CELL)] $plan] failures report
    foreach line $report {
        puts "layout check: $line"
    }
    foreach line $failures {
        puts "layout check: FAIL $line"
    }
    if {[llength $failures] == 0} {
        puts "layout check: PASS $::env(CELL)"
        set status 0
    }
} message]} {
    puts "layout check: FAIL $message"
}
exit $status
