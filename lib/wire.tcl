# Wiring between placed cells: sub-cell pins read back from Magic, via
# stacks sized by the kit's enclosures, and horizontal track assignment.

namespace eval ::wire {}

proc ::wire::um {value} {
    return [expr {$value * [kit get grid]}]
}

# Size and pins of a cell, loaded into Magic. Returns a dict with bbox
# {x0 y0 x1 y1}, ports (in port order) and pins (net -> list of
# {layer x0 y0 x1 y1}, layer as a kit role). Boxes are read in internal
# units, which the IHP rc file would otherwise leave as microns.
proc ::wire::cell {name} {
    magic::load $name
    magic::units internal
    magic::select top cell
    set bbox [lmap v [magic::box values] {um $v}]
    if {[lindex $bbox 2] <= [lindex $bbox 0]} {
        error "wire: cell $name is empty or was not found"
    }
    set roles [dict create]
    foreach role [kit get stack.metals] {
        dict set roles [kit get pin.$role] $role
    }
    set ports {}
    set pins [dict create]
    set index [magic::port first]
    while {$index != -1} {
        set net [magic::port $index name]
        magic::findlabel $net
        set box [lmap v [magic::box values] {um $v}]
        magic::select clear
        magic::select area labels
        set layer ""
        foreach label [lindex [magic::what -list] 1] {
            lassign $label text type
            if {$text eq $net && [dict exists $roles $type]} {
                set layer [dict get $roles $type]
            }
        }
        magic::select clear
        if {$layer eq ""} {
            error "wire: port $net of $name is not on routing metal"
        }
        if {$net ni $ports} {
            lappend ports $net
        }
        dict lappend pins $net [list $layer {*}$box]
        set index [magic::port $index next]
    }
    if {[llength $ports] == 0} {
        error "wire: cell $name has no ports"
    }
    return [dict create name $name bbox $bbox ports $ports pins $pins]
}

# Places cell (from wire::cell) in the edit cell with its bounding box's
# lower left corner at (x, y). Returns the cell dict moved to that place.
proc ::wire::place {cell instance x y} {
    lassign [dict get $cell bbox] bx0 by0 bx1 by1
    set dx [expr {$x - $bx0}]
    set dy [expr {$y - $by0}]
    draw::box $x $y [expr {$x + $bx1 - $bx0}] [expr {$y + $by1 - $by0}]
    magic::getcell [dict get $cell name] child [draw::internal $bx0] [draw::internal $by0] \
        parent [draw::internal $x] [draw::internal $y]
    magic::identify $instance
    set pins [dict create]
    dict for {net boxes} [dict get $cell pins] {
        foreach box $boxes {
            lassign $box layer x0 y0 x1 y1
            dict lappend pins $net [list $layer [expr {$x0 + $dx}] [expr {$y0 + $dy}] \
                [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
        }
    }
    return [dict create name $instance cell [dict get $cell name] \
        bbox [list $x $y [expr {$x + $bx1 - $bx0}] [expr {$y + $by1 - $by0}]] \
        ports [dict get $cell ports] pins $pins]
}

# The first pin box of net on a placed cell, as {layer x0 y0 x1 y1}
proc ::wire::pin {placed net} {
    if {![dict exists $placed pins $net]} {
        error "wire: [dict get $placed name] has no pin $net"
    }
    return [lindex [dict get $placed pins $net] 0]
}

# Overlap of two boxes, or {} when they do not overlap
proc ::wire::overlap {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set x0 [expr {max($ax0, $bx0)}]
    set y0 [expr {max($ay0, $by0)}]
    set x1 [expr {min($ax1, $bx1)}]
    set y1 [expr {min($ay1, $by1)}]
    if {$x1 <= $x0 || $y1 <= $y0} {
        return {}
    }
    return [list $x0 $y0 $x1 $y1]
}

# How far a via's cut area stays inside both of its metals
proc ::wire::inset {via} {
    set inset 0
    foreach key {below_enc below_enc_end above_enc above_enc_end} {
        set inset [expr {max($inset, [kit get rule.$via.$key])}]
    }
    return $inset
}

# Fills box with via, kept inside by the enclosures; Magic cuts the array.
proc ::wire::via {via x0 y0 x1 y1} {
    set inset [inset $via]
    set size [kit get rule.$via.size]
    set grid [kit get grid]
    # inward to the grid
    set cx0 [expr {ceil(($x0 + $inset) / $grid - 1e-6) * $grid}]
    set cy0 [expr {ceil(($y0 + $inset) / $grid - 1e-6) * $grid}]
    set cx1 [expr {floor(($x1 - $inset) / $grid + 1e-6) * $grid}]
    set cy1 [expr {floor(($y1 - $inset) / $grid + 1e-6) * $grid}]
    if {$cx1 - $cx0 < $size - $grid / 2.0 || $cy1 - $cy0 < $size - $grid / 2.0} {
        error "wire: $via does not fit in $x0 $y0 $x1 $y1"
    }
    draw::rect $via $cx0 $cy0 $cx1 $cy1
}

# Metal and vias on box from metal 'from' up to metal 'to'
proc ::wire::stack {from to x0 y0 x1 y1} {
    set metals [kit get stack.metals]
    set low [lsearch -exact $metals $from]
    set high [lsearch -exact $metals $to]
    if {$low < 0 || $high < 0 || $high < $low} {
        error "wire: no stack from $from to $to"
    }
    for {set level $low} {$level <= $high} {incr level} {
        draw::rect [lindex $metals $level] $x0 $y0 $x1 $y1
    }
    for {set level $low} {$level < $high} {incr level} {
        via [kit via [lindex $metals $level]] $x0 $y0 $x1 $y1
    }
}

# TRACK ASSIGNMENT
# wires: list of {name x0 x1 low high width preferred}. Each wire gets the
# centre line nearest its preferred one inside [low, high] at which it keeps
# space from every wire placed before it that shares part of its x span.
# Returns name -> centre. Wires are placed in the order given.
proc ::wire::assign {wires space} {
    set grid [kit get grid]
    set placed {}
    set result [dict create]
    foreach wire $wires {
        lassign $wire name x0 x1 low high width preferred
        foreach value [list $x0 $x1 $low $high $width $preferred] {
            if {![string is double -strict $value]} {
                error "wire: wire $name has a value that is not a number: '$value'"
            }
        }
        if {[dict exists $result $name]} {
            error "wire: wire $name is given twice"
        }
        if {$high < $low} {
            error "wire: wire $name has an empty window $low to $high"
        }

        # forbidden centre intervals
        set blocked {}
        foreach other $placed {
            lassign $other ox0 ox1 centre other_width
            if {$ox1 + $space <= $x0 || $x1 + $space <= $ox0} continue
            set reach [expr {($width + $other_width) / 2.0 + $space}]
            lappend blocked [list [expr {$centre - $reach}] [expr {$centre + $reach}]]
        }

        # candidates: the preferred line clipped to the window, and every
        # blocked interval's edges
        set candidates [list [expr {min(max($preferred, $low), $high)}]]
        foreach interval $blocked {
            lassign $interval b0 b1
            lappend candidates [expr {ceil($b1 / $grid - 1e-6) * $grid}] [expr {floor($b0 / $grid + 1e-6) * $grid}]
        }
        set best ""
        foreach candidate $candidates {
            if {$candidate < $low - 1e-9 || $candidate > $high + 1e-9} continue
            set free 1
            foreach interval $blocked {
                lassign $interval b0 b1
                if {$candidate > $b0 + 1e-9 && $candidate < $b1 - 1e-9} {
                    set free 0
                    break
                }
            }
            if {!$free} continue
            # ties go to the higher line
            if {$best eq "" || abs($candidate - $preferred) < abs($best - $preferred) - 1e-9
                    || (abs($candidate - $preferred) < abs($best - $preferred) + 1e-9 && $candidate > $best)} {
                set best $candidate
            }
        }
        if {$best eq ""} {
            error "wire: no free track for $name between $low and $high"
        }
        dict set result $name $best
        lappend placed [list $x0 $x1 $best $width]
    }
    return $result
}

# A net name on routing metal that is not a port, so that extraction and
# benches can name the net
proc ::wire::label {name layer x0 y0 x1 y1} {
    draw::box $x0 $y0 $x1 $y1
    magic::label $name FreeSans [kit get style.label.size] 0 0 0 c [kit get pin.$layer]
}
