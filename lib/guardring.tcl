namespace eval ::guardring {}

# Width of a side: a contact with the tap's end enclosure on both sides
proc ::guardring::width {} {
    set contact [kit get rule.contact.size]
    return [expr {max([kit get rule.tap.width], $contact + 2 * [kit get rule.contact.tap_enc_end])}]
}

# kind is a tap device of the kit, ptap or ntap. Options: gap (the kit's),
# from the box to the ring's inner edge. Returns the outer box and the four
# sides, each {x0 y0 x1 y1}.
proc ::guardring::draw {kind box {options {}}} {
    set options [draw::options guardring [dict create gap [kit get style.guardring.gap]] $options]
    set gap [dict get $options gap]
    set device [kit get device.$kind]
    lassign [kit get stack.local] local local_cut
    lassign $box bx0 by0 bx1 by1
    set contact [kit get rule.contact.size]
    set width [width]
    set x0 [expr {$bx0 - $gap - $width}]
    set y0 [expr {$by0 - $gap - $width}]
    set x1 [expr {$bx1 + $gap + $width}]
    set y1 [expr {$by1 + $gap + $width}]
    set sides [dict create \
        bottom [list $x0 $y0 $x1 [expr {$y0 + $width}]] \
        top    [list $x0 [expr {$y1 - $width}] $x1 $y1] \
        left   [list $x0 $y0 [expr {$x0 + $width}] $y1] \
        right  [list [expr {$x1 - $width}] $y0 $x1 $y1]]

    # contacts run along the middle of each side and stop short of its ends
    set inset [expr {($width - $contact) / 2.0}]
    dict for {name side} $sides {
        lassign $side sx0 sy0 sx1 sy1
        draw::rect [dict get $device diff] $sx0 $sy0 $sx1 $sy1
        if {$local ne ""} {
            draw::rect $local $sx0 $sy0 $sx1 $sy1
        }
        draw::rect [kit metal 1] $sx0 $sy0 $sx1 $sy1
        set cut [list [expr {$sx0 + $inset}] [expr {$sy0 + $inset}] [expr {$sx1 - $inset}] [expr {$sy1 - $inset}]]
        draw::rect [dict get $device contact] {*}$cut
        if {$local ne ""} {
            draw::rect $local_cut {*}$cut
        }
    }
    return [dict create box [list $x0 $y0 $x1 $y1] sides $sides width $width]
}
