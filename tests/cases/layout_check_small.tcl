# Draws the small array of layout_check_small_plan.tcl and its broken copies
# for the layout check tests. Its last line is "small array: drawn".
# Called with OUT set: magic -dnull -noconsole -rcfile RC tests/cases/layout_check_small.tcl

proc draw_small {name nets} {
    draw::cell $name
    set array [caparray::draw $nets 6 6 {w 4.0 l 4.0}]
    set index 0
    foreach net [concat top [dict get $array nets] vss] {
        draw::pin $net {*}[dict get $array pins $net] [incr index]
    }
    return $array
}

set status 1
if {[catch {
    set here [file dirname [file normalize [info script]]]
    set root [file dirname [file dirname $here]]
    source [file join $root lib laccell.tcl]
    laccell_tech sky130A
    kit load sky130A
    source [file join $here layout_check_small_plan.tcl]
    set nets [small_nets $small_rows]

    # CLEAN
    draw_small small_array $nets
    draw::write small_array $::env(OUT)

    # TWO UNITS OF GROUPS A AND B EXCHANGED, counts unchanged
    set swapped $nets
    dict set swapped {5 0} b
    dict set swapped {5 2} a
    draw_small small_swapped $swapped
    draw::write small_swapped $::env(OUT)

    # ONE UNIT OF GROUP A DRAWN IN GROUP B
    set moved $nets
    dict set moved {0 5} b
    draw_small small_moved $moved
    draw::write small_moved $::env(OUT)

    # ONE GUARD-RING SIDE OPEN, a 1 um cut of the tap in its middle, then a
    # third of the way along it
    foreach {name share} {open 0.5 gap 0.333} {
        foreach side {bottom top left right} {
            set array [draw_small small_${name}_$side $nets]
            lassign [dict get $array ring sides $side] x0 y0 x1 y1
            if {$side in {bottom top}} {
                set xm [expr {$x0 + $share * ($x1 - $x0)}]
                set cut [list [draw::snap [expr {$xm - 0.5}]] $y0 [draw::snap [expr {$xm + 0.5}]] $y1]
            } else {
                set ym [expr {$y0 + $share * ($y1 - $y0)}]
                set cut [list $x0 [draw::snap [expr {$ym - 0.5}]] $x1 [draw::snap [expr {$ym + 0.5}]]]
            }
            draw::box {*}$cut
            magic::erase [kit get layer.[kit get device.ptap.diff]]
            magic::erase [kit get layer.[kit get device.ptap.contact]]
            draw::write small_${name}_$side $::env(OUT)
        }
    }
    set status 0
} message]} {
    puts "small array: $message"
} else {
    puts "small array: drawn"
}
exit $status
