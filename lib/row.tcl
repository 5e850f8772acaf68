# The NMOS devices sit in one row on a substrate tap strip and the PMOS
# devices in a second row to its right, in their well on a well tap strip.
# Every terminal rises as a first-metal stub into one second-metal channel
# above both rows. Each bus net gets a track across the whole cell, at the
# top of the channel in the order given, and every other net a track over
# its own span below them.

namespace eval ::row {}

# Device table, one device a line: name type source gate drain w l fingers.
# Blank lines and lines starting with # are skipped. Returns one dict a device.
proc ::row::parse {table} {
    set fields {name type source gate drain w l fingers}
    set devices {}
    set names {}
    foreach line [split $table \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[catch {llength $line} count] || $count != [llength $fields]} {
            error "row: device line '$line' needs [llength $fields] fields: $fields"
        }
        lassign $line name type source gate drain w l fingers
        if {$name in $names} {
            error "row: device $name is given twice"
        }
        lappend names $name
        if {![kit has device.$type] || ![dict exists [kit get device.$type] lmin]} {
            error "row: device $name has type '$type', which is no transistor of kit [kit name]"
        }
        foreach {key value} [list w $w l $l] {
            if {![mos::decimal $value]} {
                error "row: device $name has $key = '$value', which is not a number"
            }
        }
        if {![regexp {^(?!0)\d+$} $fingers]} {
            error "row: device $name has fingers = '$fingers', which is not a whole number of 1 or more"
        }
        set well [dict get [kit get device.$type] well]
        lappend devices [dict create name $name type $type source $source gate $gate drain $drain \
            w $w l $l fingers $fingers kind [expr {$well eq "" ? "n" : "p"}] tap [dict get [kit get device.$type] tap]]
    }
    if {[llength $devices] == 0} {
        error "row: the device table holds no device"
    }
    return $devices
}

# Ports are drawn on bus tracks, and each tap ties to its bus
proc ::row::check {devices buses ports ptap ntap} {
    foreach {what list} [list bus $buses port $ports] {
        if {[llength [lsort -unique $list]] != [llength $list]} {
            error "row: a $what is given twice in '$list'"
        }
    }
    set users [dict create]
    foreach device $devices {
        foreach terminal {source gate drain} {
            dict lappend users [dict get $device $terminal] [dict get $device name]
        }
    }
    foreach port $ports {
        if {$port ni $buses} {
            if {[dict exists $users $port]} {
                error "row: net $port of [lindex [dict get $users $port] 0] is a port but not among the buses '$buses'"
            }
            error "row: port $port is not among the buses '$buses'"
        }
    }
    foreach {kind net} [list n $ptap p $ntap] {
        if {[llength [lsearch -all -exact [lmap device $devices {dict get $device kind}] $kind]] > 0 && $net ni $buses} {
            error "row: tap net $net is not among the buses '$buses'"
        }
    }
}

# Places devices left to right from x at height y. Returns the right edge,
# the stubs as {net x0 x1 y} and the top of the devices and diffusion.
# Neighbours of different threshold implants keep the implant's spaces.
proc ::row::place {devices x y} {
    set space [kit get rule.diff.space]
    set pins {}
    set top $y
    set diff_top $y
    set last ""
    set count 0
    foreach device $devices {
        dict with device {}
        set implant [dict get [kit get device.$type] implant]
        if {[incr count] > 1 && $implant ne $last} {
            set role [expr {$implant ne "" ? $implant : $last}]
            set implant_space [expr {$space + [kit get rule.$role.sd_space] + [kit get rule.$role.fet_space]}]
            set x [expr {$x + $implant_space - $space}]
        }
        set last $implant
        set placed [mos::draw $type $x $y [dict create w $w l $l fingers $fingers]]
        foreach {terminal net} [list s $source g $gate d $drain] {
            lappend pins [list $net {*}[dict get $placed stubs $terminal]]
        }
        lassign [dict get $placed bbox] bx0 by0 bx1 by1
        set top [expr {max($top, $by1)}]
        set diff_top [expr {max($diff_top, [lindex [dict get $placed diff] 3])}]
        set x [expr {$bx1 + $space}]
    }
    return [list [expr {$x - $space}] $pins $top $diff_top]
}

# Draws the rows, taps, channel and port labels. Options: ptap and ntap
# name the tap nets (vss and vdd), height fixes the cell height, with the
# spare height between the rows and the channel. Returns the cell box, the
# natural height and each net's track as {x0 y0 x1 y1}.
proc ::row::draw {table buses ports {options {}}} {
    set options [draw::options row [dict create ptap vss ntap vdd height {}] $options]
    dict with options {}
    if {$height ne "" && (![mos::decimal $height] || $height <= 0)} {
        error "row: height '$height' is not a positive number"
    }
    set devices [parse $table]
    check $devices $buses $ports $ptap $ntap
    set n_row [lmap device $devices {expr {[dict get $device kind] eq "n" ? $device : [continue]}}]
    set p_row [lmap device $devices {expr {[dict get $device kind] eq "p" ? $device : [continue]}}]

    # taps and well of each row, from its first device
    set m1 [kit metal 1]
    set m2 [kit metal 2]
    if {[llength $n_row]} {
        set substrate_tap [dict get [lindex $n_row 0] tap]
    }
    if {[llength $p_row]} {
        set well_tap [dict get [lindex $p_row 0] tap]
        set well [dict get [kit get device.[dict get [lindex $p_row 0] type]] well]
    }

    set space [kit get rule.diff.space]
    set stub [kit get style.mos.stub]
    set well_enc [kit get rule.nwell.ntap_enc]
    set margin [draw::snap [expr {[kit get rule.nwell.space] / 2.0}]]
    set row_y [expr {[kit get style.tap.rail] + [kit get rule.$m1.space] + [mos::depth]}]
    set pins {}
    set top $row_y
    set diff_top $row_y

    # NMOS ROW after the ptap tie
    if {[llength $n_row]} {
        set ptap_tie $space
        lassign [place $n_row [expr {$ptap_tie + $stub + $space}] $row_y] nmos_right stubs row_top
        lappend pins {*}$stubs
        set top [expr {max($top, $row_top)}]
        set well_left [expr {$nmos_right + [kit get rule.nwell.ndiff_space]}]
    } else {
        set well_left $margin
    }

    # PMOS ROW in the well, then the ntap tie
    if {[llength $p_row]} {
        lassign [place $p_row [expr {$well_left + [kit get rule.nwell.pdiff_enc] + $space}] $row_y] pmos_right stubs row_top diff_top
        lappend pins {*}$stubs
        set top [expr {max($top, $row_top)}]
        set ntap_tie [expr {$pmos_right + $space}]
        set well_right [expr {$ntap_tie + $stub + $space + $well_enc}]
        set right [expr {$well_right + $margin}]
    } else {
        set right $well_left
    }

    # TAP STRIPS and their ties
    set bottom [expr {-$well_enc}]
    if {[llength $n_row]} {
        set strip [tap::strip $substrate_tap 0 0 [expr {$well_left - [kit get rule.nwell.ptap_space]}]]
        set rail_top [lindex [dict get $strip rail] 3]
        lappend pins [list $ptap $ptap_tie [expr {$ptap_tie + $stub}] $rail_top]
    }
    if {[llength $p_row]} {
        set strip [tap::strip $well_tap [expr {$well_left + $well_enc}] 0 [expr {$well_right - $well_left - 2 * $well_enc}]]
        set rail_top [lindex [dict get $strip rail] 3]
        lappend pins [list $ntap $ntap_tie [expr {$ntap_tie + $stub}] $rail_top]
        draw::rect $well $well_left [expr {[lindex [dict get $strip diff] 1] - $well_enc}] $well_right [expr {$diff_top + [kit get rule.nwell.pdiff_enc]}]
    }

    # CHANNEL, moved up to fill a fixed height
    set m2_space [kit get rule.$m2.space]
    set track [kit get style.route.track]
    set bus_width [kit get style.route.supply]
    set signals [route::tracks $pins $buses]
    set channel [expr {$m2_space + $signals * ($track + $m2_space) + [llength $buses] * ($bus_width + $m2_space) - $m2_space / 2.0}]
    set natural [expr {$top + [kit get rule.$m1.space] + $channel - $bottom}]
    set lift 0
    if {$height ne ""} {
        if {$natural > $height + [kit get grid] / 2.0} {
            error "row: the cell needs [format %.3f $natural] um of height, more than the $height um given"
        }
        set lift [draw::snap [expr {$height - $natural}]]
    }
    set tracks [route::channel $pins $buses [dict create bottom [expr {$top + [kit get rule.$m1.space] + $lift}] \
        left 0 right $right track $track bus_width $bus_width]]

    # PORTS
    set index 0
    foreach net $ports {
        draw::pin $net $m2 {*}[dict get $tracks $net] [incr index]
    }
    set cell_top [expr {$top + [kit get rule.$m1.space] + $lift + $channel}]
    return [dict create box [list 0 $bottom $right $cell_top] height [expr {$cell_top - $bottom}] \
        natural $natural tracks $tracks]
}
