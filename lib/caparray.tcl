# Placement is plain data (caparray::place) so that it can be tested without
# Magic. Drawing (caparray::draw) paints the units, the dummy ring, the
# bottom-plate buses and the guard ring from that data. Every level is
# counted from the MiM's plates in the kit's stack: the landings and the
# shield one metal below the bottom plate, the bus tracks below them, the
# jumpers below the tracks, the trunks on the bottom plate metal and the row
# strap one metal above the top plate.

namespace eval ::caparray {}

# PLACEMENT

# Counts must be plain decimal, because Tcl reads 010 as octal and 0x10 as hex
proc ::caparray::whole {value} {
    regexp {^(?:0|[1-9][0-9]*)$} $value
}

# Point-symmetric pairs of a rows x cols grid, innermost first. Pairs at one
# distance are taken in order of angle, so that consecutive pairs turn round
# the centre.
proc ::caparray::pairs {rows cols} {
    set cx [expr {($cols - 1) / 2.0}]
    set cy [expr {($rows - 1) / 2.0}]
    set pairs {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set col 0} {$col < $cols} {incr col} {
            set mirror_row [expr {$rows - 1 - $row}]
            set mirror_col [expr {$cols - 1 - $col}]
            # keep each pair once, by its first member in reading order
            if {$row * $cols + $col > $mirror_row * $cols + $mirror_col} continue
            set dx [expr {$col - $cx}]
            set dy [expr {$row - $cy}]
            set distance [expr {$dx * $dx + $dy * $dy}]
            set angle [expr {atan2($dy, $dx)}]
            lappend pairs [list $distance $angle [list $row $col] [list $mirror_row $mirror_col]]
        }
    }
    return [lmap pair [lsort -real -index 0 [lsort -real -index 1 $pairs]] {lrange $pair 2 3}]
}

# groups: list of {name count}. Returns a dict cell -> group name, where a
# cell is {row col}. Every group is dealt in point-symmetric pairs. The odd
# units of odd groups are paired with each other on the innermost pairs,
# smallest groups nearest the centre.
proc ::caparray::place {groups rows cols} {
    if {![whole $rows] || ![whole $cols] || $rows % 2 || $cols % 2 || $rows < 2 || $cols < 2} {
        error "caparray: the grid must have an even number of rows and columns, not $rows x $cols"
    }
    set total 0
    set odd {}
    set names {}
    foreach group $groups {
        if {[llength $group] != 2} {
            error "caparray: group '$group' is not a name and a count"
        }
        lassign $group name count
        if {![whole $count] || $count < 1} {
            error "caparray: group $name has no whole number of units: '$count'"
        }
        if {$name in $names} {
            error "caparray: group $name is given twice"
        }
        lappend names $name
        incr total $count
        if {$count % 2} {
            lappend odd [list $name $count]
        }
    }
    if {$total != $rows * $cols} {
        error "caparray: the groups hold $total units, the grid $rows x $cols = [expr {$rows * $cols}]"
    }

    set pairs [pairs $rows $cols]
    set placement [dict create]

    # odd units, smallest groups innermost
    set odd [lsort -integer -index 1 $odd]
    set next 0
    foreach {first second} $odd {
        lassign [lindex $pairs $next] cell mirror
        dict set placement $cell [lindex $first 0]
        dict set placement $mirror [lindex $second 0]
        incr next
    }

    # even pairs, dealt by largest share still owed, larger groups first on a tie
    set owed [dict create]
    set share [dict create]
    foreach group $groups {
        lassign $group name count
        dict set owed $name [expr {$count / 2}]
        dict set share $name [expr {$count / 2}]
    }
    set order [lmap group [lsort -integer -decreasing -index 1 $groups] {lindex $group 0}]
    foreach pair [lrange $pairs $next end] {
        set best ""
        set best_ratio -1.0
        foreach name $order {
            set left [dict get $owed $name]
            if {$left == 0} continue
            set ratio [expr {double($left) / [dict get $share $name]}]
            if {$ratio > $best_ratio} {
                set best $name
                set best_ratio $ratio
            }
        }
        lassign $pair cell mirror
        dict set placement $cell $best
        dict set placement $mirror $best
        dict incr owed $best -1
    }
    return $placement
}

# Cuts each group into slices of at most size units, in row order, and
# returns a dict cell -> slice net. A group of one slice keeps its own name.
proc ::caparray::slices {placement size} {
    if {![whole $size] || $size < 1} {
        error "caparray: a slice must hold a whole number of 1 or more units, not '$size'"
    }
    set members [dict create]
    foreach cell [lsort -index 0 -integer [lsort -index 1 -integer [dict keys $placement]]] {
        dict lappend members [dict get $placement $cell] $cell
    }
    set nets [dict create]
    dict for {group cells} $members {
        set count [llength $cells]
        set pieces [expr {($count + $size - 1) / $size}]
        set start 0
        for {set piece 0} {$piece < $pieces} {incr piece} {
            # the first slices take the extra unit
            set length [expr {$count / $pieces + ($piece < $count % $pieces)}]
            set net [expr {$pieces == 1 ? $group : "${group}_[expr {$piece + 1}]"}]
            foreach cell [lrange $cells $start [expr {$start + $length - 1}]] {
                dict set nets $cell $net
            }
            incr start $length
        }
    }
    return $nets
}

# Centroid of each group in pitches from the grid centre, {dx dy distance}
proc ::caparray::centroids {placement rows cols} {
    set cx [expr {($cols - 1) / 2.0}]
    set cy [expr {($rows - 1) / 2.0}]
    set sums [dict create]
    dict for {cell group} $placement {
        lassign $cell row col
        if {![dict exists $sums $group]} {
            dict set sums $group {0 0.0 0.0}
        }
        lassign [dict get $sums $group] n sx sy
        dict set sums $group [list [incr n] [expr {$sx + $col - $cx}] [expr {$sy + $row - $cy}]]
    }
    set result [dict create]
    dict for {group sum} $sums {
        lassign $sum n sx sy
        set dx [expr {$sx / $n}]
        set dy [expr {$sy / $n}]
        dict set result $group [list $dx $dy [expr {hypot($dx, $dy)}]]
    }
    return $result
}

# DRAWING

# True for a cell of the dummy ring of a grid_rows x grid_cols grid
proc ::caparray::on_ring {row col grid_rows grid_cols} {
    return [expr {$row == 0 || $col == 0 || $row == $grid_rows - 1 || $col == $grid_cols - 1}]
}

# Space that a wire of the given width keeps from unrelated metal on its level
proc ::caparray::space {metal width} {
    if {$width > [kit get rule.$metal.wide]} {
        return [kit get rule.$metal.wide_space]
    }
    return [kit get rule.$metal.space]
}

# A cut on each level from metal 'from' up to the one below metal 'to',
# centred in box, with a pad of each level's minimum area under it
proc ::caparray::tower {from to box} {
    lassign $box x0 y0 x1 y1
    set levels {}
    for {set level [kit level $from]} {$level < [kit level $to]} {incr level} {
        lappend levels [kit metal $level]
    }
    set cuts [lmap metal $levels {kit via $metal}]
    set size 0
    set inset 0
    foreach cut $cuts {
        set size [expr {max($size, [kit get rule.$cut.size])}]
        set inset [expr {max($inset, [wire::inset $cut])}]
    }
    set stack [expr {$size + 2 * $inset}]
    foreach metal $levels {
        set side [expr {max($stack, sqrt([kit get rule.$metal.area]) + [kit get grid])}]
        draw::rect $metal [expr {($x0 + $x1 - $side) / 2.0}] [expr {($y0 + $y1 - $side) / 2.0}] \
            [expr {($x0 + $x1 + $side) / 2.0}] [expr {($y0 + $y1 + $side) / 2.0}]
    }
    # A centre half a grid step off would round the two edges of a cut
    # apart and leave it a step narrow, so the corner is put on the grid.
    foreach cut $cuts {
        set size [kit get rule.$cut.size]
        set vx [draw::snap [expr {($x0 + $x1 - $size) / 2.0}]]
        set vy [draw::snap [expr {($y0 + $y1 - $size) / 2.0}]]
        draw::rect $cut $vx $vy [expr {$vx + $size}] [expr {$vy + $size}]
    }
    return $stack
}

# Draws the array of cells {row col} in nets, each the unit's bottom-plate
# net. Options: x and y of the lower left dummy (0 0), w and l of the plates
# (the kit's minimum). Each net gets a trunk on the bottom plate metal left
# of the guard ring, which a track in each row band reaches. Returns a dict
# with the pins (net -> trunk, top -> row strap, vss -> guard ring side),
# each {layer x0 y0 x1 y1}, the array box and the guard ring.
proc ::caparray::draw {nets rows cols {options {}}} {
    set minimum [kit get device.mim.wmin]
    set options [draw::options caparray [dict create x 0 y 0 w $minimum l $minimum] $options]
    dict with options {}
    if {![whole $rows] || ![whole $cols] || $rows < 1 || $cols < 1} {
        error "caparray: the grid must have a whole number of rows and columns, not $rows x $cols"
    }

    # LEVELS from the MiM plates
    set bottom [kit get device.mim.bottom]
    set top [kit get device.mim.top]
    set shield [kit above $bottom -1]
    set track_level [kit above $shield -1]
    if {[kit level $track_level] > 1} {
        set jumper [kit above $track_level -1]
        set jumper_cut [kit via $jumper]
    } else {
        lassign [kit get stack.local] jumper jumper_cut
        if {$jumper eq ""} {
            error "caparray: kit [kit name] has no level below $track_level for the bus jumpers"
        }
    }
    set hop [kit via $track_level]
    set landing_cut [kit via $shield]
    set join [kit above $top]
    set join_cut [kit via $top]

    set pitch [kit get style.unitcap.pitch]
    set track [kit get style.caparray.track]
    set trunk [kit get style.caparray.trunk]
    set trunk_space [space $bottom $trunk]
    set hop_size [kit get rule.$hop.size]
    set hop_end [kit get rule.$hop.below_enc_end]
    set cut [kit get rule.$landing_cut.size]
    set cut_end [kit get rule.$landing_cut.below_enc_end]
    set grid_rows [expr {$rows + 2}]
    set grid_cols [expr {$cols + 2}]

    # A NET FOR EVERY UNIT and none outside the grid
    set inside [dict create]
    for {set row 0} {$row < $rows} {incr row} {
        for {set col 0} {$col < $cols} {incr col} {
            set cell [list $row $col]
            if {![dict exists $nets $cell]} {
                error "caparray: no net for unit $cell"
            }
            dict set inside $cell {}
        }
    }
    foreach cell [dict keys $nets] {
        if {![dict exists $inside $cell]} {
            error "caparray: a net is given for unit $cell, outside the $rows x $cols grid"
        }
    }

    # UNITS AND DUMMIES
    set units [dict create]
    for {set row 0} {$row < $grid_rows} {incr row} {
        for {set col 0} {$col < $grid_cols} {incr col} {
            set dummy [on_ring $row $col $grid_rows $grid_cols]
            set arms {}
            foreach {arm dr dc} {left 0 -1 right 0 1 down -1 0 up 1 0} {
                set r [expr {$row + $dr}]
                set c [expr {$col + $dc}]
                if {$r < 0 || $c < 0 || $r >= $grid_rows || $c >= $grid_cols} continue
                set neighbour [on_ring $r $c $grid_rows $grid_cols]
                # active units join along rows only, so that no top-plate bar lies over a bus
                if {$neighbour == $dummy && ($dummy || $dr == 0)} {
                    lappend arms $arm
                }
            }
            set unit [unitcap::draw [expr {$x + $col * $pitch}] [expr {$y + $row * $pitch}] \
                [dict create w $w l $l arms $arms tie $dummy]]
            if {!$dummy} {
                dict set units [list [expr {$row - 1}] [expr {$col - 1}]] $unit
            }
        }
    }
    set array_box [list $x $y [expr {$x + $grid_cols * $pitch}] [expr {$y + $grid_rows * $pitch}]]

    # GUARD RING
    set ring [guardring::draw ptap $array_box]
    set ring_x0 [lindex [dict get $ring box] 0]

    # TRUNKS left of the guard ring, one a net
    set names [lsort -dictionary -unique [dict values $nets]]
    set trunk_x [dict create]
    set tx1 [expr {$ring_x0 - $trunk_space}]
    foreach net [lreverse $names] {
        dict set trunk_x $net [list [expr {$tx1 - $trunk}] $tx1]
        set tx1 [expr {$tx1 - $trunk - $trunk_space}]
    }

    # TRACKS
    # Each row's buses run in the band between its landings and the next
    # row's, under a shield tied to vss on the landing metal. The shield keeps
    # the top plate off the buses, so that every unit sees the same coupling
    # whatever its bus length. Landings drop to the tracks through jumpers on
    # the level below the tracks. The tracks run out to the trunks on the
    # shield level, so they keep the space of both levels.
    set track_space [expr {max([space $track_level $track], [space $shield $track])}]
    set shield_wide [kit get rule.$shield.wide_space]
    set grid [kit get grid]
    set jumper_size [kit get rule.$jumper_cut.size]
    set jumper_end [kit get rule.$jumper_cut.above_enc_end]
    set jumper_enc [kit get rule.$jumper_cut.below_enc_end]
    set shield_x0 [expr {$ring_x0 + [dict get $ring width] + [kit get style.guardring.gap] / 2.0}]
    set hop_x1 [expr {$shield_x0 - $shield_wide}]
    set hop_x0 [expr {$hop_x1 - $hop_size - 2 * $hop_end}]
    lassign [dict get $ring sides right] rx0 ry0 rx1 ry1
    set spans [dict create]
    for {set row 0} {$row < $rows} {incr row} {
        set here [dict create]
        for {set col 0} {$col < $cols} {incr col} {
            set net [dict get $nets [list $row $col]]
            dict lappend here $net $col
        }
        lassign [dict get $units [list $row 0] landing] lx0 ly0 lx1 ly1
        set shield_y0 [expr {$ly1 + $shield_wide}]
        set shield_y1 [expr {$ly0 + $pitch - $hop_end - max($track_space, $shield_wide)}]

        # Slots are counted in grid steps, so that a band that its tracks
        # fill exactly keeps its last track. Summed in um, rounding lost it in
        # some rows.
        set room [expr {round(($shield_y1 - $shield_y0 + $track_space) / $grid)}]
        set step [expr {round(($track + $track_space) / $grid)}]
        set slots {}
        for {set slot 0} {$slot < $room / $step} {incr slot} {
            lappend slots [expr {$shield_y0 + $slot * ($track + $track_space)}]
        }
        if {[dict size $here] > [llength $slots]} {
            error "caparray: row $row needs [dict size $here] tracks, its band holds [llength $slots]"
        }

        set index 0
        foreach net [lsort -dictionary [dict keys $here]] {
            set ty0 [lindex $slots $index]
            set ty1 [expr {$ty0 + $track}]
            set tmid [expr {($ty0 + $ty1) / 2.0}]
            incr index
            set reach $hop_x1
            foreach col [dict get $here $net] {
                lassign [dict get $units [list $row $col] landing] px0 py0 px1 py1
                draw::rect $track_level $px0 [expr {$py0 - $hop_end}] $px1 [expr {$py1 + $hop_end}]
                draw::rect $hop [expr {$px0 + $hop_end}] $py0 [expr {$px0 + $hop_end + $hop_size}] [expr {$py0 + $hop_size}]
                set mx1 [expr {$px1 - $jumper_end}]
                set mx0 [expr {$mx1 - $jumper_size}]
                set my0 [expr {($py0 + $py1 - $jumper_size) / 2.0}]
                draw::rect $jumper_cut $mx0 $my0 $mx1 [expr {$my0 + $jumper_size}]
                draw::rect $jumper $mx0 [expr {$my0 - $jumper_enc}] $mx1 [expr {$tmid + $jumper_size / 2.0 + $jumper_enc}]
                draw::rect $jumper_cut $mx0 [expr {$tmid - $jumper_size / 2.0}] $mx1 [expr {$tmid + $jumper_size / 2.0}]
                set reach [expr {max($reach, $px1)}]
            }
            draw::rect $track_level $hop_x0 $ty0 $reach $ty1
            draw::rect $hop [expr {$hop_x0 + $hop_end}] [expr {$tmid - $hop_size / 2.0}] [expr {$hop_x1 - $hop_end}] [expr {$tmid + $hop_size / 2.0}]

            lassign [dict get $trunk_x $net] trunk_x0 trunk_x1
            draw::rect $shield [expr {$trunk_x0 - $cut_end}] $ty0 $hop_x1 $ty1
            set vx0 [expr {($trunk_x0 + $trunk_x1 - $cut) / 2.0}]
            draw::rect $landing_cut $vx0 [expr {$tmid - $cut / 2.0}] [expr {$vx0 + $cut}] [expr {$tmid + $cut / 2.0}]
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] low high
                dict set spans $net [list [expr {min($low, $ty0)}] [expr {max($high, $ty1)}]]
            } else {
                dict set spans $net [list $ty0 $ty1]
            }
        }

        # the shield, tied to the right side of the guard ring
        draw::rect $shield $shield_x0 $shield_y0 $rx1 $shield_y1
        tower [kit metal 1] $shield [list $rx0 $shield_y0 $rx1 $shield_y1]
    }

    # ROWS JOINED by a strap over the last column boundary
    set join_size [kit get rule.$join_cut.size]
    set strap [expr {max([kit get rule.$join.width], $join_size + 2 * [kit get rule.$join_cut.above_enc])}]
    set join_x [expr {$x + $cols * $pitch}]
    for {set row 0} {$row < $rows} {incr row} {
        lassign [dict get $units [list $row 0] mesh_x] hx0 hy0 hx1 hy1
        set cy [expr {($hy0 + $hy1) / 2.0}]
        draw::rect $join_cut [expr {$join_x - $join_size / 2.0}] [expr {$cy - $join_size / 2.0}] [expr {$join_x + $join_size / 2.0}] [expr {$cy + $join_size / 2.0}]
        if {$row == 0} {set strap_y0 [expr {$cy - $strap / 2.0}]}
        set strap_y1 [expr {$cy + $strap / 2.0}]
    }
    set top_pin [draw::rect $join [expr {$join_x - $strap / 2.0}] $strap_y0 [expr {$join_x + $strap / 2.0}] $strap_y1]

    set pins [dict create]
    dict for {net span} $spans {
        lassign $span low high
        lassign [dict get $trunk_x $net] trunk_x0 trunk_x1
        dict set pins $net [list $bottom {*}[draw::rect $bottom $trunk_x0 $low $trunk_x1 $high]]
    }

    # DUMMIES TO THE GUARD RING through a tower under the corner dummy
    lassign [dict get $ring sides bottom] - by0 - by1
    set centre [expr {$x + $pitch / 2.0}]
    set stack [tower [kit metal 1] $top [list $centre $by0 $centre $by1]]
    set mesh [kit get style.unitcap.mesh]
    draw::rect $top [expr {$x + ($pitch - $mesh) / 2.0}] [expr {($by0 + $by1 - $stack) / 2.0}] [expr {$x + ($pitch + $mesh) / 2.0}] [expr {$y + $pitch / 2.0}]

    dict set pins top [list $join {*}$top_pin]
    dict set pins vss [list [kit metal 1] {*}[dict get $ring sides bottom]]
    return [dict create pins $pins box $array_box ring $ring nets $names]
}
