# Units and their nets come from Magic's own extraction of the cell, so the
# check sees what was drawn, not what the placer meant. Each unit's net and
# each slice's and group's unit count are held against the plan, and each
# group's centroid against the array centre. The dummy ring and the four
# sides of the guard ring must be complete.

namespace eval ::check {}

# MiM devices of a .ext file: list of {x y top bottom}, x and y in um.
# Positions are taken in Magic's internal units, which the kit grid equals.
# The length figure of the file's scale line is not used, because sky130A's
# extract style multiplies it by its SPICE scale of 1e6 and IHP's does not.
proc ::check::mim_devices {path} {
    if {![file isfile $path]} {
        error "check: no extraction file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set model [kit get device.mim.model]
    set scale [kit get grid]
    set devices {}
    foreach line [split $text \n] {
        if {![string match "device *" $line]} continue
        set fields [regexp -all -inline {"[^"]*"|\S+} $line]
        if {[lindex $fields 2] ne $model} continue
        set names [lmap field [lrange $fields 7 end] {
            expr {[string index $field 0] eq "\"" ? [string trim $field \"] : [continue]}
        }]
        # the first quoted name is the substrate, then the top and bottom terminals
        if {[llength $names] < 3} {
            error "check: cannot read the terminals of: $line"
        }
        lassign [lrange $fields 3 4] x y
        if {![string is integer -strict $x] || ![string is integer -strict $y]} {
            error "check: cannot read the position of: $line"
        }
        lappend devices [list [expr {$x * $scale}] [expr {$y * $scale}] [lindex $names 1] [lindex $names 2]]
    }
    return $devices
}

# Puts devices on the grid of the given pitch. Returns {rows cols cells}
# where cells maps {row col} to {top bottom}.
proc ::check::grid {devices pitch} {
    if {[llength $devices] == 0} {
        error "check: the layout holds no MiM unit"
    }
    set x0 [tcl::mathfunc::min {*}[lmap d $devices {lindex $d 0}]]
    set y0 [tcl::mathfunc::min {*}[lmap d $devices {lindex $d 1}]]
    set cells [dict create]
    set rows 0
    set cols 0
    foreach device $devices {
        lassign $device x y top bottom
        set col [expr {($x - $x0) / $pitch}]
        set row [expr {($y - $y0) / $pitch}]
        if {abs($col - round($col)) > 0.01 || abs($row - round($row)) > 0.01} {
            error "check: unit at ($x, $y) um is off the $pitch um grid"
        }
        set cell [list [expr {round($row)}] [expr {round($col)}]]
        if {[dict exists $cells $cell]} {
            error "check: two units at row [lindex $cell 0] column [lindex $cell 1]"
        }
        dict set cells $cell [list $top $bottom]
        set rows [expr {max($rows, [lindex $cell 0] + 1)}]
        set cols [expr {max($cols, [lindex $cell 1] + 1)}]
    }
    return [list $rows $cols $cells]
}

# Group of a bottom-plate net: the net without its slice number
proc ::check::group {net} {
    if {[regexp {^(.*)_[0-9]+$} $net -> group]} {
        return $group
    }
    return $net
}

# Unit counts of a dict cell -> net, by net
proc ::check::counts {nets} {
    set counts [dict create]
    dict for {cell net} $nets {
        dict incr counts $net
    }
    return $counts
}

# Judges the grid against the plan. The plan is a dict with nets (active
# cell {row col}, counted inside the dummy ring, to its bottom-plate net) and
# groups (group to its unit count in the design set). Returns {failures
# report} with one report line an item.
proc ::check::units {rows cols cells plan {top top} {dummy vss} {limit 1.0}} {
    foreach key {nets groups} {
        if {![dict exists $plan $key]} {
            error "check: the plan has no $key"
        }
    }
    set expected [dict get $plan nets]
    set failures {}
    set report {}
    set ring 0
    set found 0
    set sums [dict create]
    set slices [dict create]

    # the grid must be the plan's active cells inside one ring of dummies
    set plan_rows 0
    set plan_cols 0
    foreach cell [dict keys $expected] {
        lassign $cell row col
        set plan_rows [expr {max($plan_rows, $row + 1)}]
        set plan_cols [expr {max($plan_cols, $col + 1)}]
    }
    if {$rows != $plan_rows + 2 || $cols != $plan_cols + 2} {
        lappend failures "the grid is $rows x $cols, the plan needs [expr {$plan_rows + 2}] x [expr {$plan_cols + 2}]"
    }

    for {set row 0} {$row < $rows} {incr row} {
        for {set col 0} {$col < $cols} {incr col} {
            set edge [expr {$row == 0 || $col == 0 || $row == $rows - 1 || $col == $cols - 1}]
            set cell [list $row $col]
            if {$edge} {
                incr ring
                if {![dict exists $cells $cell]} {
                    lappend failures "dummy missing at row $row column $col"
                    continue
                }
                lassign [dict get $cells $cell] t b
                if {$t ne $dummy || $b ne $dummy} {
                    lappend failures "dummy at row $row column $col is on $t and $b, not $dummy"
                    continue
                }
                incr found
                continue
            }
            if {![dict exists $cells $cell]} {
                lappend failures "unit missing at row $row column $col"
                continue
            }
            lassign [dict get $cells $cell] t b
            if {$t ne $top} {
                lappend failures "unit at row $row column $col has its top plate on $t"
                continue
            }
            set active [list [expr {$row - 1}] [expr {$col - 1}]]
            if {![dict exists $expected $active]} {
                lappend failures "unit at row $row column $col is on $b, the plan has no unit there"
            } elseif {[dict get $expected $active] ne $b} {
                lappend failures "unit at row $row column $col is on $b, the plan has [dict get $expected $active]"
            }
            dict incr slices $b
            set group [group $b]
            if {![dict exists $sums $group]} {
                dict set sums $group {0 0.0 0.0}
            }
            lassign [dict get $sums $group] n sx sy
            dict set sums $group [list [incr n] [expr {$sx + $col}] [expr {$sy + $row}]]
        }
    }
    lappend report "dummies $found of $ring"

    # counts of every slice and group, drawn against planned
    set planned [counts $expected]
    foreach net [lsort -dictionary -unique [concat [dict keys $planned] [dict keys $slices]]] {
        set drawn [expr {[dict exists $slices $net] ? [dict get $slices $net] : 0}]
        set want [expr {[dict exists $planned $net] ? [dict get $planned $net] : 0}]
        if {$drawn != $want} {
            lappend failures "slice $net has $drawn units, the plan $want"
        }
    }
    set design [dict get $plan groups]
    foreach group [lsort -dictionary -unique [concat [dict keys $design] [dict keys $sums]]] {
        set drawn [expr {[dict exists $sums $group] ? [lindex [dict get $sums $group] 0] : 0}]
        set want [expr {[dict exists $design $group] ? [dict get $design $group] : 0}]
        if {$drawn != $want} {
            lappend failures "group $group has $drawn units, the design set $want"
        }
    }

    set cx [expr {($cols - 1) / 2.0}]
    set cy [expr {($rows - 1) / 2.0}]
    set worst_group ""
    set worst -1.0
    foreach group [lsort -dictionary [dict keys $sums]] {
        lassign [dict get $sums $group] n sx sy
        set distance [expr {hypot($sx / $n - $cx, $sy / $n - $cy)}]
        lappend report [format "group %s units %d centroid %.4f pitches" $group $n $distance]
        if {$distance > $worst} {
            set worst $distance
            set worst_group $group
        }
        if {$distance > $limit} {
            lappend failures [format "group %s centroid %.4f pitches from the centre, more than %g" $group $distance $limit]
        }
    }
    lappend report [format "worst centroid %s %.4f pitches" $worst_group $worst]
    return [list $failures $report]
}

# MAGIC QUERIES

# True when the layers cover the box with no gap wider than step um
proc ::check::covered {layers box step} {
    lassign $box x0 y0 x1 y1
    draw::box $x0 $y0 $x1 $y1
    magic::select clear
    magic::select area $layers
    set types [lindex [magic::what -list] 0]
    if {[llength $types] == 0} {
        return 0
    }
    lassign [lmap v [magic::select bbox] {expr {$v * [kit get grid]}}] sx0 sy0 sx1 sy1
    set eps [kit get grid]
    if {$sx0 > $x0 + $eps || $sy0 > $y0 + $eps || $sx1 < $x1 - $eps || $sy1 < $y1 - $eps} {
        return 0
    }
    # halve the longer side until pieces are shorter than step
    if {$x1 - $x0 > $y1 - $y0} {
        if {$x1 - $x0 <= $step} {return 1}
        set xm [draw::snap [expr {($x0 + $x1) / 2.0}]]
        return [expr {[covered $layers [list $x0 $y0 $xm $y1] $step] && [covered $layers [list $xm $y0 $x1 $y1] $step]}]
    }
    if {$y1 - $y0 <= $step} {return 1}
    set ym [draw::snap [expr {($y0 + $y1) / 2.0}]]
    return [expr {[covered $layers [list $x0 $y0 $x1 $ym] $step] && [covered $layers [list $x0 $ym $x1 $y1] $step]}]
}

# True when the outer box lies strictly round the inner one on every side
proc ::check::encloses {outer inner} {
    lassign $outer x0 y0 x1 y1
    lassign $inner ix0 iy0 ix1 iy1
    expr {$x0 < $ix0 && $y0 < $iy0 && $x1 > $ix1 && $y1 > $iy1}
}

# Checks the four sides of the tap ring round the given box. Returns {failures report}.
proc ::check::guard_ring {kind inner} {
    set device [kit get device.$kind]
    set layers [join [list [kit get layer.[dict get $device diff]] [kit get layer.[dict get $device contact]]] ,]
    set width [guardring::width]
    set step [kit get rule.diff.space]

    # the ring's outer box is where the tap paint reaches round the units
    magic::select top cell
    lassign [lmap v [magic::box values] {expr {$v * [kit get grid]}}] cx0 cy0 cx1 cy1
    draw::box $cx0 $cy0 $cx1 $cy1
    magic::select clear
    magic::select area $layers
    if {[llength [lindex [magic::what -list] 0]] == 0} {
        return [list [list "guard ring missing"] [list "guard ring none"]]
    }
    lassign [lmap v [magic::select bbox] {expr {$v * [kit get grid]}}] x0 y0 x1 y1
    set failures {}
    if {![encloses [list $x0 $y0 $x1 $y1] $inner]} {
        lappend failures "guard ring does not enclose the units"
    }
    set sides [dict create \
        bottom [list $x0 $y0 $x1 [expr {$y0 + $width}]] \
        top    [list $x0 [expr {$y1 - $width}] $x1 $y1] \
        left   [list $x0 $y0 [expr {$x0 + $width}] $y1] \
        right  [list [expr {$x1 - $width}] $y0 $x1 $y1]]
    set report {}
    dict for {name side} $sides {
        if {[covered $layers $side $step]} {
            lappend report "guard ring $name closed"
        } else {
            lappend report "guard ring $name open"
            lappend failures "guard ring side $name missing or open"
        }
    }
    return [list $failures $report]
}

# The whole check on the loaded cell against the plan (see check::units).
# Extraction goes to dir.
proc ::check::array {cell dir plan {top top} {dummy vss}} {
    file mkdir $dir
    file delete -force [file join $dir $cell.ext]
    magic::extract path $dir
    magic::extract no all
    magic::extract all
    set devices [mim_devices [file join $dir $cell.ext]]
    lassign [grid $devices [kit get style.unitcap.pitch]] rows cols cells
    lassign [units $rows $cols $cells $plan $top $dummy] failures report

    set xs [lmap d $devices {lindex $d 0}]
    set ys [lmap d $devices {lindex $d 1}]
    set inner [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
    lassign [guard_ring ptap $inner] ring_failures ring_report
    return [list [concat $failures $ring_failures] [concat $report $ring_report]]
}
