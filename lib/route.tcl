# Signal nets share tracks where their spans do not overlap (left edge first).
# Bus nets get a track of their own across the whole channel, above the
# signals, so that they reach both cell edges.

namespace eval ::route {}

# Left edge packing of the signal nets. pins: list of {net x0 x1 y}, one
# first-metal stub each. Returns the spans of the signal nets and each one's
# track index.
proc ::route::pack {pins buses} {
    set space [kit get rule.[kit metal 2].space]
    set end [kit get rule.[kit via [kit metal 1]].above_enc_end]

    # spans of the signal nets
    set spans [dict create]
    foreach pin $pins {
        lassign $pin net x0 x1 y
        if {$net in $buses} continue
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] a b
            dict set spans $net [list [expr {min($a, $x0 - $end)}] [expr {max($b, $x1 + $end)}]]
        } else {
            dict set spans $net [list [expr {$x0 - $end}] [expr {$x1 + $end}]]
        }
    }

    # left edge first
    set order [lsort -real -index 1 [lmap net [dict keys $spans] {list $net {*}[dict get $spans $net]}]]
    set ends {}
    set assigned [dict create]
    foreach item $order {
        lassign $item net x0 x1
        set chosen -1
        for {set t 0} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t] + $space <= $x0} {
                set chosen $t
                break
            }
        }
        if {$chosen < 0} {
            set chosen [llength $ends]
            lappend ends $x1
        } else {
            lset ends $chosen $x1
        }
        dict set assigned $net $chosen
    }
    return [list $spans $assigned [llength $ends]]
}

# How many signal tracks the channel needs below the buses
proc ::route::tracks {pins buses} {
    lindex [pack $pins $buses] 2
}

# Tracks on the second metal above bottom, each bus from left to right.
# Options: bottom (0), left (0), right (the rightmost pin's edge), track and
# bus_width (the kit's). Returns a dict net -> {x0 y0 x1 y1} of its track.
proc ::route::channel {pins buses {options {}}} {
    set right 0
    foreach pin $pins {
        set right [expr {max($right, [lindex $pin 2])}]
    }
    set defaults [dict create bottom 0 left 0 right $right \
        track [kit get style.route.track] bus_width [kit get style.route.supply]]
    set options [draw::options route $defaults $options]
    dict with options {}
    set m1 [kit metal 1]
    set m2 [kit metal 2]
    set via [kit via $m1]
    set space [kit get rule.$m2.space]
    set end [kit get rule.$via.below_enc_end]
    set inset [expr {max([kit get rule.$via.below_enc], [kit get rule.$via.above_enc])}]
    lassign [pack $pins $buses] spans assigned rows

    # tracks
    set tracks [dict create]
    set y [expr {$bottom + $space}]
    for {set t 0} {$t < $rows} {incr t} {
        dict for {net index} $assigned {
            if {$index == $t} {
                lassign [dict get $spans $net] x0 x1
                dict set tracks $net [draw::rect $m2 $x0 $y $x1 [expr {$y + $track}]]
            }
        }
        set y [expr {$y + $track + $space}]
    }
    foreach net $buses {
        dict set tracks $net [draw::rect $m2 $left $y $right [expr {$y + $bus_width}]]
        set y [expr {$y + $bus_width + $space}]
    }

    # stubs and vias
    foreach pin $pins {
        lassign $pin net x0 x1 y0
        if {![dict exists $tracks $net]} {
            error "route: net $net has a pin but no track"
        }
        lassign [dict get $tracks $net] tx0 ty0 tx1 ty1
        draw::rect $m1 $x0 $y0 $x1 [expr {$ty1 + $end}]
        draw::rect $via [expr {$x0 + $inset}] $ty0 [expr {$x1 - $inset}] $ty1
    }
    return $tracks
}
