namespace eval ::tap {}

# kind is ptap or ntap. Returns the tap diffusion and the rail as {x0 y0 x1 y1}.
proc ::tap::strip {kind x y length} {
    set rail_height [kit get style.tap.rail]
    set contact [kit get rule.licon.size]
    set end [kit get rule.tap.contact_end]
    set height [expr {max([kit get rule.tap.width], $contact + 2 * [kit get rule.licon.diff_enc])}]
    set li_end [kit get rule.li.enc_end]
    if {$length < 2 * $end + $contact} {
        error "tap: strip of $length um is too short for a contact"
    }
    set x1 [expr {$x + $length}]
    set cy0 [expr {$y + ($height - $contact) / 2.0}]
    set cy1 [expr {$cy0 + $contact}]

    draw::rect $kind $x $y $x1 [expr {$y + $height}]
    draw::rect li [expr {$x + $end - $li_end}] $cy0 [expr {$x1 - $end + $li_end}] $cy1
    draw::rect ${kind}c [expr {$x + $end}] $cy0 [expr {$x1 - $end}] $cy1
    draw::rect mcon [expr {$x + $end}] $cy0 [expr {$x1 - $end}] $cy1
    set ry0 [expr {($cy0 + $cy1 - $rail_height) / 2.0}]
    set rail [draw::rect m1 $x $ry0 $x1 [expr {$ry0 + $rail_height}]]
    return [dict create diff [list $x $y $x1 [expr {$y + $height}]] rail $rail]
}
