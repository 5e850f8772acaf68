# Gates run vertically. Sources join in a first-metal strap below the
# diffusion and drains in one above it. The gates join in a poly bar below
# the diffusion that ends in a contact at the right. Each terminal leaves the
# top edge as a first-metal stub, so that a one-sided channel above the row
# can route all three. The layers are those of the device's entry and the
# kit's contact stack, with or without a local interconnect.

namespace eval ::mos {}

# Sizes must be plain decimals, because Tcl reads 010 as octal and 0x10 as
# hex, and compares a word with a number as text
proc ::mos::decimal {value} {
    expr {[regexp {^[-+]?(?:(?!0\d)\d+(?:\.\d*)?|\.\d+)(?:[eE][-+]?\d+)?$} $value] && abs($value) < Inf}
}

# Options: w, l (the device's minimum) and fingers (1)
proc ::mos::geometry {type {options {}}} {
    set device [kit get device.$type]
    set options [draw::options mos [dict create w [dict get $device wmin] l [dict get $device lmin] fingers 1] $options]
    dict with options {}
    foreach {name value} [list w $w l $l] {
        if {![decimal $value]} {
            error "mos: $name = '$value' is not a number"
        }
    }
    if {$l < [dict get $device lmin]} {
        error "mos: l = $l is below the minimum [dict get $device lmin] of $type"
    }
    if {$w < [dict get $device wmin]} {
        error "mos: w = $w is below the minimum [dict get $device wmin] of $type"
    }
    # A gate fed from one end turns off late at its far end, which eats the
    # break-before-make gap of the CDAC switches, so fingers stay narrow.
    if {$w > [kit get style.mos.finger_max]} {
        error "mos: w = $w is above the widest finger [kit get style.mos.finger_max] fed from one end"
    }
    if {![regexp {^(?!0)\d+$} $fingers]} {
        error "mos: fingers must be a whole number of 1 or more, not '$fingers'"
    }
    set contact [kit get rule.contact.size]
    set contacted [expr {$contact + 2 * [kit get rule.contact.diff_enc_end]}]
    if {$w < $contacted - [kit get grid] / 2.0} {
        error "mos: w = $w is too narrow for a contact across it, which needs [format %g $contacted]"
    }
    set gate_space [kit get rule.contact.gate_space]
    set end [expr {max([kit get rule.contact.diff_enc] + $contact + $gate_space, [kit get rule.diff.gate_ext])}]
    set pitch [expr {$l + $contact + 2 * $gate_space}]
    set length [expr {2 * $end + $fingers * $l + ($fingers - 1) * ($pitch - $l)}]
    return [dict create device $device w $w l $l fingers $fingers \
        end $end pitch $pitch length $length contact $contact gate_space $gate_space]
}

# Extraction ties each source and drain to the diffusion at the middle of the
# gate edge, so a column of contacts is trimmed to an odd number of cuts,
# which puts one cut there. Returns the trimmed span, centred in low to high.
proc ::mos::column {low high size space} {
    set pitch [expr {$size + $space}]
    set cuts [expr {[draw::internal [expr {$high - $low + $space}]] / [draw::internal $pitch]}]
    if {$cuts % 2 == 0} {
        incr cuts -1
    }
    set length [expr {$cuts * $pitch - $space}]
    set bottom [draw::snap [expr {($low + $high - $length) / 2.0}]]
    return [list $bottom [expr {$bottom + $length}]]
}

# Height of the local interconnect on a contact: its enclosure at both
# ends, or taller to reach its minimum area
proc ::mos::local_height {local} {
    set contact [kit get rule.contact.size]
    set end [kit get rule.contact.above_enc_end]
    return [expr {max($contact + 2 * $end, [kit get rule.$local.area] / $contact + [kit get grid])}]
}

# How far the device reaches below its diffusion
proc ::mos::depth {} {
    set local [lindex [kit get stack.local] 0]
    set m1 [kit metal 1]
    set contact [kit get rule.contact.size]
    set endcap [expr {max([kit get rule.poly.endcap], [kit get rule.poly.diff_space])}]
    set bar [expr {$endcap + $contact + 2 * [kit get rule.contact.poly_enc]}]
    set li $bar
    if {$local ne ""} {
        set li [expr {$bar - [kit get rule.contact.poly_enc] - $contact - [kit get rule.contact.above_enc_end] + [local_height $local]}]
    }
    set strap [expr {[kit get rule.$m1.space] + [kit get style.mos.strap]}]
    set gate [expr {$bar - [kit get rule.contact.poly_enc] + [kit get rule.[kit first_cut].above_enc_end]}]
    return [expr {max($bar, $li, $strap, $gate)}]
}

# Draws with the diffusion's lower left corner at (x, y), options as for
# mos::geometry. Returns a dict with the bounding box and, for each terminal
# s, g and d, its stub {x0 x1 y}.
proc ::mos::draw {type x y {options {}}} {
    set geometry [geometry $type $options]
    dict with geometry {}
    lassign [kit get stack.local] local local_cut
    set m1 [kit metal 1]
    set first_cut [kit first_cut]
    set diff_enc_end [kit get rule.contact.diff_enc_end]
    set li_end [kit get rule.contact.above_enc_end]
    set m1_enc [kit get rule.$first_cut.above_enc]
    set m1_enc_end [kit get rule.$first_cut.above_enc_end]
    set m1_space [kit get rule.$m1.space]
    set strap [kit get style.mos.strap]
    set half_stub [expr {[kit get style.mos.stub] / 2.0}]
    set endcap [expr {max([kit get rule.poly.endcap], [kit get rule.poly.diff_space])}]
    set poly_enc [kit get rule.contact.poly_enc]
    set poly_enc_end [kit get rule.contact.poly_enc_end]
    set poly [dict get $device poly]
    set right [expr {$x + $length}]

    # DIFFUSION AND GATES
    draw::rect [dict get $device diff] $x $y $right [expr {$y + $w}]
    set bar_top [expr {$y - $endcap}]
    set bar_bottom [expr {$bar_top - $contact - 2 * $poly_enc}]
    for {set i 0} {$i < $fingers} {incr i} {
        set gx [expr {$x + $end + $i * $pitch}]
        draw::rect $poly $gx $bar_bottom [expr {$gx + $l}] [expr {$y + $w + $endcap}]
        draw::rect [dict get $device gate] $gx $y [expr {$gx + $l}] [expr {$y + $w}]
    }

    # GATE CONTACT
    # The gate stub keeps the first metal's space from the last column of
    # contacts, which on a one-finger device carries the wider drain stub.
    set last_column [expr {$x + $end - $gate_space + $fingers * $pitch}]
    set metal_right [expr {$last_column + $m1_enc}]
    if {$fingers == 1} {
        set metal_right [expr {max($metal_right, $last_column - $contact / 2.0 + $half_stub)}]
    }
    set pc_x [draw::snap [expr {max($right + [kit get rule.contact.poly_diff_space], \
        $metal_right + $m1_space + $half_stub - $contact / 2.0)}]]
    set pc_y0 [expr {$bar_bottom + $poly_enc}]
    set pc_y1 [expr {$pc_y0 + $contact}]
    draw::rect $poly [expr {$x + $end}] $bar_bottom [expr {$pc_x + $contact + $poly_enc_end}] $bar_top
    draw::rect [dict get $device poly_contact] $pc_x $pc_y0 [expr {$pc_x + $contact}] $pc_y1
    if {$local ne ""} {
        set li_bottom [expr {$pc_y1 + $li_end - [local_height $local]}]
        draw::rect $local $pc_x $li_bottom [expr {$pc_x + $contact}] [expr {$pc_y1 + $li_end}]
        draw::rect $local_cut $pc_x $pc_y0 [expr {$pc_x + $contact}] $pc_y1
    }
    set gate_center [expr {$pc_x + $contact / 2.0}]
    set gate_bottom [expr {$pc_y0 - $m1_enc_end}]

    # SOURCE AND DRAIN FINGERS
    set source_top [expr {$y - $m1_space}]
    set source_bottom [expr {$source_top - $strap}]
    set drain_bottom [expr {$y + $w + $m1_space}]
    set top [expr {$drain_bottom + $strap}]
    set cy0 [expr {$y + $diff_enc_end}]
    set cy1 [expr {$y + $w - $diff_enc_end}]
    lassign [column $cy0 $cy1 $contact [kit get rule.contact.space]] ly0 ly1
    set sources {}
    set drains {}
    for {set j 0} {$j <= $fingers} {incr j} {
        set cx0 [expr {$x + $end - $gate_space - $contact + $j * $pitch}]
        set cx1 [expr {$cx0 + $contact}]
        draw::rect [dict get $device contact] $cx0 $ly0 $cx1 $ly1
        if {$local ne ""} {
            draw::rect $local $cx0 [expr {$cy0 - $li_end}] $cx1 [expr {$cy1 + $li_end}]
            draw::rect $local_cut $cx0 $cy0 $cx1 $cy1
        }
        set sx0 [expr {$cx0 - $m1_enc}]
        set sx1 [expr {$cx1 + $m1_enc}]
        if {$j % 2 == 0} {
            # the first source finger doubles as the source stub
            set stripe_top [expr {$j == 0 ? $top : $y + $w}]
            draw::rect $m1 $sx0 $source_bottom $sx1 $stripe_top
            lappend sources $sx0 $sx1
        } else {
            draw::rect $m1 $sx0 $y $sx1 $top
            lappend drains $sx0 $sx1
        }
    }
    draw::rect $m1 [lindex $sources 0] $source_bottom [lindex $sources end] $source_top
    draw::rect $m1 [lindex $drains 0] $drain_bottom [lindex $drains end] $top
    draw::rect $m1 [expr {$gate_center - $half_stub}] $gate_bottom [expr {$gate_center + $half_stub}] $top

    # STUBS at the top edge
    set source_center [expr {([lindex $sources 0] + [lindex $sources 1]) / 2.0}]
    set drain_center [expr {([lindex $drains 0] + [lindex $drains 1]) / 2.0}]
    set stubs [dict create]
    foreach {terminal center} [list s $source_center d $drain_center g $gate_center] {
        dict set stubs $terminal [list [expr {$center - $half_stub}] [expr {$center + $half_stub}] $top]
    }
    draw::rect $m1 [expr {$source_center - $half_stub}] $source_bottom [expr {$source_center + $half_stub}] $top
    draw::rect $m1 [expr {$drain_center - $half_stub}] $y [expr {$drain_center + $half_stub}] $top

    set bbox [list [expr {min($x, $source_center - $half_stub)}] [expr {$y - [depth]}] [expr {$pc_x + $contact + $poly_enc_end}] $top]
    return [dict create bbox $bbox stubs $stubs diff [list $x $y $right [expr {$y + $w}]]]
}
