namespace eval ::tap {}

# kind is a tap device of the kit, ptap or ntap. Options: rail (the kit's
# rail height). Returns the tap diffusion and the rail as {x0 y0 x1 y1}.
proc ::tap::strip {kind x y length {options {}}} {
    set options [draw::options tap [dict create rail [kit get style.tap.rail]] $options]
    set rail_height [dict get $options rail]
    set device [kit get device.$kind]
    lassign [kit get stack.local] local local_cut
    set contact [kit get rule.contact.size]
    set end [kit get rule.contact.tap_enc_end]
    set height [expr {max([kit get rule.tap.width], $contact + 2 * [kit get rule.contact.diff_enc])}]
    set li_end [kit get rule.contact.above_enc_end]
    if {$length < 2 * $end + $contact} {
        error "tap: strip of $length um is too short for a contact"
    }
    set x1 [expr {$x + $length}]
    set cy0 [expr {$y + ($height - $contact) / 2.0}]
    set cy1 [expr {$cy0 + $contact}]

    draw::rect [dict get $device diff] $x $y $x1 [expr {$y + $height}]
    if {$local ne ""} {
        draw::rect $local [expr {$x + $end - $li_end}] $cy0 [expr {$x1 - $end + $li_end}] $cy1
    }
    draw::rect [dict get $device contact] [expr {$x + $end}] $cy0 [expr {$x1 - $end}] $cy1
    if {$local ne ""} {
        draw::rect $local_cut [expr {$x + $end}] $cy0 [expr {$x1 - $end}] $cy1
    }
    set ry0 [expr {($cy0 + $cy1 - $rail_height) / 2.0}]
    set rail [draw::rect [kit metal 1] $x $ry0 $x1 [expr {$ry0 + $rail_height}]]
    return [dict create diff [list $x $y $x1 [expr {$y + $height}]] rail $rail]
}
