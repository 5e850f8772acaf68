# Small cells for draw::lef_hide. Each case prints "lef hide: NAME VALUE",
# with VALUE 1 (hidden), 0 (written in full) or "error: MESSAGE".
# Called with KIT and OUT set: magic -dnull -noconsole -rcfile RC tests/cases/lef_hide.tcl

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root lib laccell.tcl]
kit load $::env(KIT)
set out $::env(OUT)
file mkdir $out
cd $out

proc report {name script} {
    if {[catch {uplevel #0 $script} value]} {
        puts "lef hide: $name error: $value"
    } else {
        puts "lef hide: $name $value"
    }
}

# One role painted alone in a fresh cell, 1 um square at (x, y)
proc alone {name role {x 0} {y 0}} {
    draw::cell $name
    draw::rect $role $x $y [expr {$x + 1}] [expr {$y + 1}]
    draw::lef_hide
}

# A cell on the third metal only: nothing lies on the first routing plane
report only_m3 {alone only_m3 m3}

# Each role that the kit lists on the first routing plane, alone
foreach role [kit get lef.plane] {
    report plane_$role [list alone plane_$role $role]
}

# The first routing layer outside the fixed box of a cell that holds the
# third metal inside it
report outside_box {
    draw::cell outside_box
    draw::rect m3 0 0 2 2
    draw::rect [lindex [kit get lef.plane] 0] 20 20 21 21
    magic::property FIXED_BBOX [lmap v {0 0 2 2} {draw::internal $v}]
    draw::lef_hide
}

# The first routing layer alone, 10 mm from the origin
report far_out {
    alone far_out [lindex [kit get lef.plane] 0] 10000 10000
}

# The first routing layer only in a sub-cell
draw::cell child
draw::rect [lindex [kit get lef.plane] 0] 0 0 1 1
magic::save child
report in_subcell {
    draw::cell parent
    draw::rect m3 5 0 6 1
    magic::getcell child child 0 0 parent 0 0
    draw::lef_hide
}

# A role in the plane list that the kit does not know
report unknown_role {
    draw::cell unknown_role
    draw::rect m3 0 0 1 1
    set saved [kit get lef.plane]
    dict set ::kit::table lef plane [list {*}$saved no_such_role]
    try {
        draw::lef_hide
    } finally {
        dict set ::kit::table lef plane $saved
    }
}

# An L of the third metal with its pin on one arm, written through
# draw::write, with a square of the first routing layer beside it or not.
# Returns whether the LEF has an obstruction, and its count of rectangles.
proc written {name first} {
    draw::cell $name
    draw::rect m3 0 0 4 1
    draw::rect m3 3 0 4 4
    if {$first} {
        draw::rect [lindex [kit get lef.plane] 0] 0 3 1 4
    }
    draw::pin b m3 0 0 1 1 1
    draw::write $name [pwd] {0 0 4 4}
    set handle [open $name.lef]
    set text [read $handle]
    close $handle
    list [regexp {\mOBS\M} $text] [regexp -all {RECT} $text]
}

# Nothing on the first routing plane: no obstruction, the pin carries the
# whole L. With the first routing layer, -hide puts the L away from the pin
# in an obstruction.
report written_full {written written_full 0}
report written_hidden {written written_hidden 1}

puts "lef hide: done"
exit 0
