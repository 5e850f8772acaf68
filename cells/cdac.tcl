set kit_name [lindex $argv 0]
set out_dir [lindex $argv 1]
kit load $kit_name
source [file join $laccell_lib .. cells cdac_plan.tcl]

# DRAWING CHOICES in um
set cell_gap 2.0          ;# between cells stacked in a column
set column_gap 3.0
set trunk_gap 3.0         ;# from the last column to the array's trunks
set edge 2.0              ;# from the outermost column to the cell edge
set narrow 0.8            ;# gate rails and pin stubs
set out_width 2.0         ;# slice wires across the rails and their stubs
set control_width 0.5     ;# en and sel wires across the rails
set reference_width 6.0   ;# vrefp, vcm and vrefn rails
set supply_width 2.0      ;# vdd and vss rails
set strap 6.0             ;# supply straps below and above the columns
set drop 3.0              ;# vss strap up to the guard ring
set pin_length 1.0        ;# en and sel pins at the left edge
set most_columns 6

# SUB-CELLS as built
# Read from inside the folder, so that cdac.mag names them without a path
set root [pwd]
cd $out_dir
try {
    set switch [wire::cell cdac_switch]
    set driver [wire::cell cdac_driver]
    set array [wire::cell cdac_array]
} finally {
    cd $root
}

# Rails run on the metal of the array's trunks, and the wires and straps
# across them on the metal above it.
set rail [lindex [dict get $array pins bt] 0 0]
set cross [kit above $rail]
set rail_cut [kit via $rail]
set rail_space [kit get rule.$rail.wide_space]
set cross_space [kit get rule.$cross.wide_space]

# Gate rails take a cut to the crossing metal, and en and sel wires keep the
# crossing metal's least width.
set cut_width [expr {[kit get rule.$rail_cut.size] + 2 * [wire::inset $rail_cut]}]
set narrow [expr {max($narrow, $cut_width)}]
set control_width [expr {max($control_width, [kit get rule.$cross.width])}]

set supplies {vss vdd vrefn vcm vrefp}
set gates [lmap net [dict get $driver ports] {expr {$net in {en sel vdd vss} ? [continue] : $net}}]
foreach net [concat out $supplies $gates] {
    if {$net ni [dict get $switch ports]} {
        error "cdac: cdac_switch has no port $net"
    }
}
foreach net {en sel vdd vss} {
    if {$net ni [dict get $driver ports]} {
        error "cdac: cdac_driver has no port $net"
    }
}

# GROUPS and their slices, from the plan
set groups [cdac::group_slices]

proc height {cell} {
    lassign [dict get $cell bbox] x0 y0 x1 y1
    return [expr {$y1 - $y0}]
}
proc width {cell} {
    lassign [dict get $cell bbox] x0 y0 x1 y1
    return [expr {$x1 - $x0}]
}

# COLUMNS
# Each group is a block, its switches stacked under its driver. Blocks go
# to the lowest column, and columns are added until none is taller than
# the array.
lassign [dict get $array bbox] ax0 ay0 ax1 ay1
set block_height [dict create]
foreach group $groups {
    lassign $group k mine
    dict set block_height $k [expr {[height $driver] + [llength $mine] * ([height $switch] + $cell_gap)}]
}
for {set count 1} {$count <= $most_columns} {incr count} {
    set columns [lrepeat $count {}]
    set heights [lrepeat $count 0.0]
    foreach group $groups {
        set k [lindex $group 0]
        set lowest 0
        for {set c 1} {$c < $count} {incr c} {
            if {[lindex $heights $c] < [lindex $heights $lowest]} {
                set lowest $c
            }
        }
        lset columns $lowest [concat [lindex $columns $lowest] [list $group]]
        lset heights $lowest [expr {[lindex $heights $lowest] + [dict get $block_height $k] + $cell_gap}]
    }
    if {[tcl::mathfunc::max {*}$heights] - $cell_gap <= $ay1 - $ay0} break
}
set column_width [expr {max([width $switch], [width $driver])}]

# RAIL TRACKS over a column, left to right, as offsets from its left edge
# The slice and reference rails come first, over the switches, because a
# switch pin that misses its rail is drawn out to it on the switch's pin
# metal, which has nearly three times the sheet resistance of the rail metal.
set widths [dict create out $out_width vrefp $reference_width vcm $reference_width vrefn $reference_width \
    vdd $supply_width vss $supply_width]
foreach net [concat $gates en sel] {
    dict set widths $net $narrow
}
set tracks [dict create]
set x 0.0
foreach net [concat out vrefp vcm vrefn $gates en sel vdd vss] {
    set w [dict get $widths $net]
    dict set tracks $net [list $x [expr {$x + $w}]]
    set x [expr {$x + $w + $rail_space}]
}
set column_width [expr {max($column_width, $x - $rail_space)}]

# PLACEMENT from the trunks leftwards; column 0 is next to the array
draw::cell cdac
magic::box values 0 0 0 0
set placed [wire::place $array xarray $ax0 $ay0]
set trunks [dict get $placed pins]
set instances {}
set column_x {}
set right [expr {$ax0 - $trunk_gap}]
foreach column $columns {
    set cx0 [expr {$right - $column_width}]
    lappend column_x $cx0
    set y $ay0
    set c [expr {[llength $column_x] - 1}]
    foreach group $column {
        lassign $group k mine
        foreach net $mine {
            lappend instances [list $net [dict replace [wire::place $switch xs_$net $cx0 $y] column $c]]
            set y [expr {$y + [height $switch] + $cell_gap}]
        }
        lappend instances [list d$k [dict replace [wire::place $driver xd$k $cx0 $y] column $c]]
        set y [expr {$y + [height $driver] + $cell_gap}]
    }
    set right [expr {$cx0 - $column_gap}]
}
set left [expr {[lindex $column_x end] - $edge}]
set column_top [expr {$ay0 + [tcl::mathfunc::max {*}$heights] - $cell_gap}]

proc track {column net} {
    global tracks column_x
    lassign [dict get $tracks $net] t0 t1
    set cx0 [lindex $column_x $column]
    return [list [expr {$cx0 + $t0}] [expr {$cx0 + $t1}]]
}

# A rail lands on its pin through a via stack where the two cross. A pin
# that ends at the cell's side and misses the rail is first drawn out to it.
proc land {instance net column} {
    global rail
    lassign [wire::pin $instance $net] layer px0 py0 px1 py1
    lassign [track $column $net] tx0 tx1
    lassign [dict get $instance bbox] bx0 by0 bx1 by1
    set box [wire::overlap [list $tx0 $py0 $tx1 $py1] [list $px0 $py0 $px1 $py1]]
    if {$box eq ""} {
        if {$tx0 >= $px1 && abs($px1 - $bx1) < 1e-6} {
            draw::rect $layer $px0 $py0 $tx1 $py1
        } elseif {$tx1 <= $px0 && abs($px0 - $bx0) < 1e-6} {
            draw::rect $layer $tx0 $py0 $px1 $py1
        } else {
            error "cdac: the $net rail misses the $net pin of [dict get $instance name]"
        }
        set box [list $tx0 $py0 $tx1 $py1]
    }
    if {$layer ne $rail} {
        wire::stack $layer $rail {*}$box
    }
    return [list $py0 $py1]
}

# SUPPLY RAILS AND STRAPS
# Each supply has a strap under the columns and one over them, and every
# column's rail reaches both.
set bottom_straps [dict create]
set top_straps [dict create]
set y [expr {$ay0 - $cell_gap}]
foreach net $supplies {
    dict set bottom_straps $net [list [expr {$y - $strap}] $y]
    set y [expr {$y - $strap - $cross_space}]
}
set y [expr {$column_top + $cell_gap}]
foreach net $supplies {
    dict set top_straps $net [list $y [expr {$y + $strap}]]
    set y [expr {$y + $strap + $cross_space}]
}
set strap_x1 [expr {$ax0 - $trunk_gap}]
set rail_y0 [lindex [dict get $bottom_straps [lindex $supplies end]] 0]
set rail_y1 [lindex [dict get $top_straps [lindex $supplies end]] 1]
foreach net $supplies {
    lassign [dict get $bottom_straps $net] by0 by1
    lassign [dict get $top_straps $net] ty0 ty1
    set sx1 $strap_x1
    draw::rect $cross $left $by0 $sx1 $by1
    draw::rect $cross $left $ty0 $sx1 $ty1
    for {set c 0} {$c < [llength $columns]} {incr c} {
        lassign [track $c $net] tx0 tx1
        draw::rect $rail $tx0 [expr {min($by0, $rail_y0)}] $tx1 [expr {max($ty1, $rail_y1)}]
        wire::via $rail_cut $tx0 $by0 $tx1 $by1
        wire::via $rail_cut $tx0 $ty0 $tx1 $ty1
    }
}
foreach item $instances {
    lassign $item key instance
    set c [dict get $instance column]
    foreach net $supplies {
        if {[dict exists $instance pins $net]} {
            land $instance $net $c
        }
    }
}

# GATE RAILS from each driver down to the last switch of its group
set c -1
foreach column $columns {
    incr c
    foreach group $column {
        lassign $group k mine
        set members [list [lindex [lsearch -exact -inline -index 0 $instances d$k] 1]]
        foreach net $mine {
            lappend members [lindex [lsearch -exact -inline -index 0 $instances $net] 1]
        }
        foreach net $gates {
            set low Inf
            set high -Inf
            foreach member $members {
                lassign [land $member $net $c] py0 py1
                set low [expr {min($low, $py0)}]
                set high [expr {max($high, $py1)}]
            }
            lassign [track $c $net] tx0 tx1
            draw::rect $rail $tx0 $low $tx1 $high
            wire::label $net$k $rail $tx0 $low $tx1 $high
        }
    }
}

# WIRES ACROSS THE RAILS: slice outputs to their trunks, en and sel to the left edge
# A trunk narrower than a cut with its enclosure gets a cut across its whole
# width, and the wire runs on past the trunk by the rest of the enclosure.
proc overhang {net} {
    global trunks cut_width
    lassign [lindex [dict get $trunks $net] 0] - kx0 ky0 kx1 ky1
    return [expr {max(0.0, ($cut_width - ($kx1 - $kx0)) / 2.0)}]
}

set wires {}
set ends [dict create]
foreach item $instances {
    lassign $item key instance
    set c [dict get $instance column]
    lassign [dict get $instance bbox] bx0 by0 bx1 by1
    if {[string match d* $key]} {
        set k [string range $key 1 end]
        foreach net {en sel} {
            lassign [wire::pin $instance $net] layer px0 py0 px1 py1
            lassign [track $c $net] tx0 tx1
            set half [expr {$control_width / 2.0}]
            lappend wires [list $net$k $left $tx1 [expr {$by0 + $half}] [expr {$by1 - $half}] $control_width [expr {($py0 + $py1) / 2.0}]]
            dict set ends $net$k [list $instance $net $c $control_width]
        }
    } else {
        lassign [wire::pin $instance out] layer px0 py0 px1 py1
        lassign [track $c out] tx0 tx1
        if {![dict exists $trunks $key]} {
            error "cdac: cdac_array has no trunk for $key"
        }
        lassign [lindex [dict get $trunks $key] 0] - kx0 ky0 kx1 ky1
        set half [expr {$out_width / 2.0}]
        lappend wires [list $key $tx0 [expr {$kx1 + [overhang $key]}] [expr {$by0 + $half}] [expr {$by1 - $half}] $out_width [expr {($py0 + $py1) / 2.0}]]
        dict set ends $key [list $instance out $c $out_width]
    }
}

# the termination unit's trunk to the vcm rail of column 0
lassign [track 0 vcm] vx0 vx1
lassign [lindex [dict get $trunks bt] 0] - kx0 ky0 kx1 ky1
set half [expr {$out_width / 2.0}]
lappend wires [list bt $vx0 [expr {$kx1 + [overhang bt]}] [expr {$ay0 + $half}] [expr {$column_top - $half}] $out_width [expr {($ky0 + $ky1) / 2.0}]]
set centres [wire::assign $wires $cross_space]

proc extend_trunk {net y0 y1} {
    global trunks rail_cut
    lassign [lindex [dict get $trunks $net] 0] layer kx0 ky0 kx1 ky1
    draw::rect $layer $kx0 [expr {min($ky0, $y0)}] $kx1 [expr {max($ky1, $y1)}]
    set over [overhang $net]
    wire::via $rail_cut [expr {$kx0 - $over}] $y0 [expr {$kx1 + $over}] $y1
}

foreach wire $wires {
    lassign $wire name x0 x1 low high width
    set centre [dict get $centres $name]
    set wy0 [expr {$centre - $width / 2.0}]
    set wy1 [expr {$centre + $width / 2.0}]
    draw::rect $cross $x0 $wy0 $x1 $wy1
    if {$name eq "bt"} {
        wire::via $rail_cut $vx0 $wy0 $vx1 $wy1
        extend_trunk bt $wy0 $wy1
        continue
    }
    lassign [dict get $ends $name] instance net c
    lassign [land $instance $net $c] py0 py1
    lassign [track $c $net] tx0 tx1
    draw::rect $rail $tx0 [expr {min($py0, $wy0)}] $tx1 [expr {max($py1, $wy1)}]
    wire::via $rail_cut $tx0 $wy0 $tx1 $wy1
    if {$net eq "out"} {
        extend_trunk $name $wy0 $wy1
        wire::label $name $cross $x0 $wy0 $x1 $wy1
    }
}

# VSS TO THE GUARD RING below the array
lassign [lindex [dict get $trunks vss] 0] ring gx0 gy0 gx1 gy1
lassign [dict get $bottom_straps vss] by0 by1
set drop_x0 $gx0
set drop_x1 [expr {$gx0 + $drop}]
draw::rect $cross $strap_x1 $by0 $drop_x1 $by1
draw::rect $ring $drop_x0 $by0 $drop_x1 $gy1
wire::stack $ring $cross $drop_x0 $by0 $drop_x1 $by1

# PORTS in the schematic's order
set index 0
lassign [lindex [dict get $trunks top] 0] layer tx0 ty0 tx1 ty1
draw::rect $layer $tx0 $ty0 $tx1 $ty1
draw::pin top $layer $tx0 $ty0 $tx1 $ty1 [incr index]
# Supply pins sit at the straps' right ends, under the column of group 1
proc strap_pin {net index} {
    global bottom_straps strap_x1 strap cross
    lassign [dict get $bottom_straps $net] y0 y1
    draw::pin $net $cross [expr {$strap_x1 - $strap}] $y0 $strap_x1 $y1 $index
}
foreach net {vrefp vrefn vcm} {
    strap_pin $net [incr index]
}
foreach net {en sel} {
    foreach group $groups {
        set k [lindex $group 0]
        set centre [dict get $centres $net$k]
        draw::pin $net$k $cross $left [expr {$centre - $control_width / 2.0}] [expr {$left + $pin_length}] \
            [expr {$centre + $control_width / 2.0}] [incr index]
    }
}
foreach net {vdd vss} {
    strap_pin $net [incr index]
}
draw::write cdac $out_dir
