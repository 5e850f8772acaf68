# The bottom plate lands on met2 through via2 in a met3 tab below the capm
# footprint. The top plate contact covers the plate, and a met4 cross joins
# it to the cell edges, so that abutted units share one top-plate mesh.

namespace eval ::unitcap {}

# Sizes must be plain decimals, because Tcl reads 010 as octal and 0x10 as
# hex, and compares a word with a number as text
proc ::unitcap::decimal {value} {
    expr {[regexp {^[-+]?(?:(?!0\d)\d+(?:\.\d*)?|\.\d+)(?:[eE][-+]?\d+)?$} $value] && abs($value) < Inf}
}

# Options: pitch (default the kit's), arms (the mesh arms drawn, of left
# right down up) and tie (1 joins the bottom plate to the top plate through
# via3 in the tab instead of landing it on met2, for dummies).
# Returns a dict with the cell box, the capm box, the met3 tab, the met2
# landing and the two mesh bars.
proc ::unitcap::draw {x y w l {options {}}} {
    set pitch [kit get style.unitcap.pitch]
    set arms {left right down up}
    set tie 0
    dict for {key value} $options {
        switch -- $key {
            pitch - arms - tie {set $key $value}
            default {error "unitcap: unknown option '$key'"}
        }
    }
    foreach {name value} [list w $w l $l pitch $pitch] {
        if {![decimal $value]} {
            error "unitcap: $name = '$value' is not a number"
        }
    }
    set minimum [kit get device.mim.wmin]
    if {$w < $minimum || $l < $minimum} {
        error "unitcap: $w x $l um is below the minimum capm width $minimum"
    }
    set m3_enc [kit get rule.capm.m3_enc]
    set contact_enc [kit get rule.capm.contact_enc]
    set via2_space [kit get rule.capm.via2_space]
    set via2 [kit get rule.via2.size]
    set via2_m3 [kit get rule.via2.m3_enc]
    set via2_m2 [kit get rule.via2.m2_enc_end]
    set landing [kit get style.unitcap.landing]
    set mesh [kit get style.unitcap.mesh]
    set m3_other [kit get rule.capm.m3_other]

    # The tab and the plate must fit with the unrelated-metal3 space to the
    # next cell. The spare room is counted in grid steps, so that rounding in
    # the sums never refuses a unit that fits exactly.
    set tab [expr {$via2_space + $via2 + 2 * $via2_m3}]
    set span_y [expr {$l + $m3_enc + $tab}]
    set grid [kit get grid]
    set spare_x [expr {round(($pitch - $w - 2 * $m3_enc - $m3_other) / $grid)}]
    set spare_y [expr {round(($pitch - $span_y - $m3_enc - $m3_other) / $grid)}]
    if {$spare_x < 0 || $spare_y < 0} {
        error "unitcap: a $w x $l um unit does not fit a $pitch um pitch"
    }
    set cx [expr {$x + $pitch / 2.0}]
    set cap_x0 [expr {$cx - $w / 2.0}]
    set cap_x1 [expr {$cx + $w / 2.0}]
    set cap_y0 [expr {$y + ($pitch - $span_y) / 2.0 + $tab}]
    set cap_y1 [expr {$cap_y0 + $l}]

    # BOTTOM PLATE AND LANDING
    draw::rect m3 [expr {$cap_x0 - $m3_enc}] [expr {$cap_y0 - $m3_enc}] [expr {$cap_x1 + $m3_enc}] [expr {$cap_y1 + $m3_enc}]
    set tab_y0 [expr {$cap_y0 - $tab}]
    set half [expr {$landing / 2.0}]
    draw::rect m3 [expr {$cx - $half}] $tab_y0 [expr {$cx + $half}] $cap_y0
    set vy0 [expr {$tab_y0 + $via2_m3}]
    set vy1 [expr {$vy0 + $via2}]
    if {$tie} {
        set via3 [kit get rule.via3.size]
        set ty0 [expr {$tab_y0 + [kit get rule.via3.m3_enc_end]}]
        draw::rect via3 [expr {$cx - $via3 / 2.0}] $ty0 [expr {$cx + $via3 / 2.0}] [expr {$ty0 + $via3}]
        draw::rect m4 [expr {$cx - $mesh / 2.0}] $tab_y0 [expr {$cx + $mesh / 2.0}] $cap_y0
        set pad {}
    } else {
        draw::rect via2 [expr {$cx - $half + $via2_m3}] $vy0 [expr {$cx + $half - $via2_m3}] $vy1
        set pad [draw::rect m2 [expr {$cx - $half - $via2_m2}] $vy0 [expr {$cx + $half + $via2_m2}] $vy1]
    }

    # CAPACITOR AND TOP PLATE CONTACT
    draw::rect capm $cap_x0 $cap_y0 $cap_x1 $cap_y1
    draw::rect capmc [expr {$cap_x0 + $contact_enc}] [expr {$cap_y0 + $contact_enc}] [expr {$cap_x1 - $contact_enc}] [expr {$cap_y1 - $contact_enc}]
    draw::rect m4 $cap_x0 $cap_y0 $cap_x1 $cap_y1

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
            left  {set h [draw::rect m4 $x $hy0 $cap_x1 $hy1]}
            right {set h [draw::rect m4 [lindex $h 0] $hy0 [expr {$x + $pitch}] $hy1]}
            down  {set v [draw::rect m4 $vx0 $y $vx1 $cap_y1]}
            up    {set v [draw::rect m4 $vx0 [lindex $v 1] $vx1 [expr {$y + $pitch}]]}
            default {error "unitcap: unknown arm '$arm'"}
        }
    }

    return [dict create box [list $x $y [expr {$x + $pitch}] [expr {$y + $pitch}]] \
        capm [list $cap_x0 $cap_y0 $cap_x1 $cap_y1] \
        tab [list [expr {$cx - $half}] $tab_y0 [expr {$cx + $half}] $cap_y0] \
        landing $pad mesh_x $h mesh_y $v]
}
