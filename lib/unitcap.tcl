# The bottom plate lands on the metal below it through a cut in a tab under
# the MiM footprint. The top plate contact covers the plate, and a cross on
# the top plate metal joins it to the cell edges, so that abutted units share
# one top-plate mesh. Every layer comes from the kit's MiM entry and stack.

namespace eval ::unitcap {}

# Sizes must be plain decimals, because Tcl reads 010 as octal and 0x10 as
# hex, and compares a word with a number as text
proc ::unitcap::decimal {value} {
    expr {[regexp {^[-+]?(?:(?!0\d)\d+(?:\.\d*)?|\.\d+)(?:[eE][-+]?\d+)?$} $value] && abs($value) < Inf}
}

# Height of the tab below the plate: room for the landing cut, or for the
# cut that ties the bottom plate to the top plate metal
proc ::unitcap::tab {} {
    set bottom [kit get device.mim.bottom]
    set landing [kit via [kit above $bottom -1]]
    set tie [kit via $bottom]
    set tie_enc [expr {max([kit get rule.$tie.below_enc_end], [kit get rule.$tie.above_enc])}]
    return [expr {max([kit get rule.mim.landing_cut_space] + [kit get rule.$landing.size] + 2 * [kit get rule.$landing.above_enc_end],
        [kit get rule.mim.tie_cut_space] + [kit get rule.$tie.size] + $tie_enc)}]
}

# Options: w and l of the plate (the kit's minimum), pitch (the kit's),
# arms (the mesh arms drawn, of left right down up) and tie (1 joins the
# bottom plate to the top plate through a cut in the tab instead of landing
# it on the metal below, for dummies). Returns a dict with the cell box, the
# MiM box, the tab, the landing, the two mesh bars and the layer of each.
proc ::unitcap::draw {x y {options {}}} {
    set minimum [kit get device.mim.wmin]
    set defaults [dict create w $minimum l $minimum pitch [kit get style.unitcap.pitch] arms {left right down up} tie 0]
    set options [draw::options unitcap $defaults $options]
    dict with options {}
    foreach {name value} [list w $w l $l pitch $pitch] {
        if {![decimal $value]} {
            error "unitcap: $name = '$value' is not a number"
        }
    }
    if {$w < $minimum || $l < $minimum} {
        error "unitcap: $w x $l um is below the minimum MiM width $minimum"
    }
    set mim [kit get device.mim]
    set bottom [dict get $mim bottom]
    set top [dict get $mim top]
    set below [kit above $bottom -1]
    set landing_cut [kit via $below]
    set tie_cut [kit via $bottom]
    set bottom_enc [kit get rule.mim.bottom_enc]
    set contact_enc [kit get rule.mim.contact_enc]
    set cut [kit get rule.$landing_cut.size]
    set cut_enc [kit get rule.$landing_cut.above_enc]
    set cut_enc_end [kit get rule.$landing_cut.above_enc_end]
    set cut_end [kit get rule.$landing_cut.below_enc_end]
    set landing [kit get style.unitcap.landing]
    set mesh [kit get style.unitcap.mesh]
    set other_space [kit get rule.mim.bottom_other_space]

    # The tab and the plate must keep the space to unrelated bottom-plate
    # metal from the next cell. The spare room is counted in grid steps, so
    # that rounding in the sums never refuses a unit that fits exactly.
    set tab [tab]
    set span_y [expr {$l + $bottom_enc + $tab}]
    set grid [kit get grid]
    set spare_x [expr {round(($pitch - $w - 2 * $bottom_enc - $other_space) / $grid)}]
    set spare_y [expr {round(($pitch - $span_y - $bottom_enc - $other_space) / $grid)}]
    if {$spare_x < 0 || $spare_y < 0} {
        error "unitcap: a $w x $l um unit does not fit a $pitch um pitch"
    }
    set cx [expr {$x + $pitch / 2.0}]
    set cap_x0 [expr {$cx - $w / 2.0}]
    set cap_x1 [expr {$cx + $w / 2.0}]
    set cap_y0 [expr {$y + ($pitch - $span_y) / 2.0 + $tab}]
    set cap_y1 [expr {$cap_y0 + $l}]

    # BOTTOM PLATE AND LANDING
    draw::rect $bottom [expr {$cap_x0 - $bottom_enc}] [expr {$cap_y0 - $bottom_enc}] [expr {$cap_x1 + $bottom_enc}] [expr {$cap_y1 + $bottom_enc}]
    set tab_y0 [expr {$cap_y0 - $tab}]
    set half [expr {$landing / 2.0}]
    draw::rect $bottom [expr {$cx - $half}] $tab_y0 [expr {$cx + $half}] $cap_y0
    set vy0 [expr {$tab_y0 + $cut_enc_end}]
    set vy1 [expr {$vy0 + $cut}]
    if {$tie} {
        set tie_size [kit get rule.$tie_cut.size]
        set ty0 [expr {$tab_y0 + max([kit get rule.$tie_cut.below_enc_end], [kit get rule.$tie_cut.above_enc])}]
        draw::rect $tie_cut [expr {$cx - $tie_size / 2.0}] $ty0 [expr {$cx + $tie_size / 2.0}] [expr {$ty0 + $tie_size}]
        draw::rect $top [expr {$cx - $mesh / 2.0}] $tab_y0 [expr {$cx + $mesh / 2.0}] $cap_y0
        set pad {}
    } else {
        draw::rect $landing_cut [expr {$cx - $half + $cut_enc}] $vy0 [expr {$cx + $half - $cut_enc}] $vy1
        set pad [draw::rect $below [expr {$cx - $half - $cut_end}] $vy0 [expr {$cx + $half + $cut_end}] $vy1]
    }

    # CAPACITOR AND TOP PLATE CONTACT
    draw::rect [dict get $mim cap] $cap_x0 $cap_y0 $cap_x1 $cap_y1
    draw::rect [dict get $mim contact] [expr {$cap_x0 + $contact_enc}] [expr {$cap_y0 + $contact_enc}] [expr {$cap_x1 - $contact_enc}] [expr {$cap_y1 - $contact_enc}]
    draw::rect $top $cap_x0 $cap_y0 $cap_x1 $cap_y1

    # TOP PLATE MESH through the plate centre
    set cy [expr {($cap_y0 + $cap_y1) / 2.0}]
    set hy0 [expr {$cy - $mesh / 2.0}]
    set hy1 [expr {$cy + $mesh / 2.0}]
    set vx0 [expr {$cx - $mesh / 2.0}]
    set vx1 [expr {$cx + $mesh / 2.0}]
    set h [list $cap_x0 $hy0 $cap_x1 $hy1]
    set v [list $vx0 $cap_y0 $vx1 $cap_y1]
    foreach arm $arms {
        switch -- $arm {
            left  {set h [draw::rect $top $x $hy0 $cap_x1 $hy1]}
            right {set h [draw::rect $top [lindex $h 0] $hy0 [expr {$x + $pitch}] $hy1]}
            down  {set v [draw::rect $top $vx0 $y $vx1 $cap_y1]}
            up    {set v [draw::rect $top $vx0 [lindex $v 1] $vx1 [expr {$y + $pitch}]]}
            default {error "unitcap: unknown arm '$arm'"}
        }
    }

    return [dict create box [list $x $y [expr {$x + $pitch}] [expr {$y + $pitch}]] \
        mim [list $cap_x0 $cap_y0 $cap_x1 $cap_y1] \
        tab [list [expr {$cx - $half}] $tab_y0 [expr {$cx + $half}] $cap_y0] \
        landing $pad mesh_x $h mesh_y $v \
        layers [dict create tab $bottom landing $below mesh $top]]
}
