package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {kit draw wire unitcap guardring caparray} {
    source [file join $root lib $part.tcl]
}
source [file join $root cells cdac_plan.tcl]
kit load sky130A

set design [cdac::groups]
set placement [caparray::place $design 32 32]

proc counts {placement} {
    set counts [dict create]
    dict for {cell group} $placement {
        dict incr counts $group
    }
    return $counts
}

# DESIGN SET
test caparray-1.0 {every group of the design set gets its unit count} -body {
    set counts [counts $placement]
    lmap group $design {
        lassign $group name count
        expr {[dict get $counts $name] == $count ? [continue] : "$name [dict get $counts $name] != $count"}
    }
} -result {}

test caparray-1.1 {every cell of the 32 x 32 grid is placed once} -body {
    list [dict size $placement] [llength [lsort -unique [dict keys $placement]]]
} -result {1024 1024}

test caparray-1.2 {the only pairs split between groups are the four innermost, holding the odd units} -body {
    set split {}
    dict for {cell group} $placement {
        lassign $cell row col
        set mirror [list [expr {31 - $row}] [expr {31 - $col}]]
        if {[dict get $placement $mirror] ne $group} {
            lappend split $cell
        }
    }
    set inner {}
    foreach pair [lrange [caparray::pairs 32 32] 0 3] {
        lappend inner {*}$pair
    }
    list [llength $split] [expr {[lsort $split] eq [lsort $inner]}]
} -result {8 1}

test caparray-1.3 {every group of the design set has its centroid within one pitch} -body {
    set far {}
    dict for {group centroid} [caparray::centroids $placement 32 32] {
        if {[lindex $centroid 2] > 1.0} {
            lappend far $group
        }
    }
    set far
} -result {}

test caparray-1.4 {even groups sit exactly on the centre} -body {
    set off {}
    dict for {group centroid} [caparray::centroids $placement 32 32] {
        set count [dict get [counts $placement] $group]
        if {$count % 2 == 0 && [lindex $centroid 2] > 1e-12} {
            lappend off $group
        }
    }
    set off
} -result {}

test caparray-1.5 {slices hold at most 64 units and split each group evenly} -body {
    set sizes [counts [caparray::slices $placement 64]]
    lmap net {b1_1 b1_8 b2_1 b2_4 b3_1 b3_2 b4_1 b4_2 b5 b12 bt} {dict get $sizes $net}
} -result {64 64 62 61 57 56 33 32 37 1 1}

test caparray-1.6 {the design set gives 24 slices and the termination net} -body {
    llength [lsort -unique [dict values [caparray::slices $placement 64]]]
} -result 25

# HAND CALCULATION
test caparray-2.0 {centroids of a 2 x 2 placement against a hand calculation} -body {
    # centre (0.5, 0.5); x sits at columns 0 and 1 of row 0: (0.5 - 0.5, 0 - 0.5)
    set small [dict create {0 0} x {0 1} x {1 0} y {1 1} y]
    dict get [caparray::centroids $small 2 2] x
} -result {0.0 -0.5 0.5}

test caparray-2.1 {a 4 x 4 placement of one even and two odd groups} -body {
    # the odd units of p and q share the innermost pair, so each is 0.707
    # pitch away divided by its count
    set small [caparray::place {{big 14} {p 1} {q 1}} 4 4]
    dict for {group centroid} [caparray::centroids $small 4 4] {
        lappend result $group [format %.4f [lindex $centroid 2]]
    }
    lsort -stride 2 $result
} -result {big 0.0000 p 0.7071 q 0.7071}

# LIMITS AND BAD INPUT
test caparray-3.0 {an odd number of rows fails} -body {
    caparray::place {{a 15}} 3 5
} -returnCodes error -result "caparray: the grid must have an even number of rows and columns, not 3 x 5"

test caparray-3.1 {one unit more than the grid fails} -body {
    caparray::place {{a 17}} 4 4
} -returnCodes error -result "caparray: the groups hold 17 units, the grid 4 x 4 = 16"

test caparray-3.2 {one unit fewer than the grid fails} -body {
    caparray::place {{a 15}} 4 4
} -returnCodes error -result "caparray: the groups hold 15 units, the grid 4 x 4 = 16"

test caparray-3.3 {a group of no units fails} -body {
    caparray::place {{a 16} {b 0}} 4 4
} -returnCodes error -result "caparray: group b has no whole number of units: '0'"

test caparray-3.4 {a non-numeric count fails} -body {
    caparray::place {{a sixteen}} 4 4
} -returnCodes error -result "caparray: group a has no whole number of units: 'sixteen'"

test caparray-3.5 {odd columns with even rows fail} -body {
    caparray::place {{a 12}} 4 3
} -returnCodes error -result "caparray: the grid must have an even number of rows and columns, not 4 x 3"

test caparray-3.6 {odd rows with even columns fail} -body {
    caparray::place {{a 12}} 3 4
} -returnCodes error -result "caparray: the grid must have an even number of rows and columns, not 3 x 4"

test caparray-3.7 {the smallest grid, 2 x 2, is placed} -body {
    dict size [caparray::place {{a 4}} 2 2]
} -result 4

test caparray-3.8 {a grid of no rows fails} -body {
    caparray::place {} 0 4
} -returnCodes error -result "caparray: the grid must have an even number of rows and columns, not 0 x 4"

test caparray-3.9 {a grid of no columns fails} -body {
    caparray::place {} 4 0
} -returnCodes error -result "caparray: the grid must have an even number of rows and columns, not 4 x 0"

test caparray-3.10 {negative rows and columns whose product is the unit count fail} -body {
    caparray::place {{a 8}} -2 -4
} -returnCodes error -result "caparray: the grid must have an even number of rows and columns, not -2 x -4"

test caparray-3.11 {a negative count that leaves the total right fails} -body {
    caparray::place {{a 18} {b -2}} 4 4
} -returnCodes error -result "caparray: group b has no whole number of units: '-2'"

test caparray-3.12 {rows and columns with a leading zero, which Tcl would read as octal, fail} -body {
    caparray::place {{a 64}} 010 010
} -returnCodes error -result "caparray: the grid must have an even number of rows and columns, not 010 x 010"

test caparray-3.13 {a count written in hex fails} -body {
    caparray::place {{a 0x10}} 4 4
} -returnCodes error -result "caparray: group a has no whole number of units: '0x10'"

test caparray-3.14 {a group given twice fails} -body {
    caparray::place {{a 8} {a 8}} 4 4
} -returnCodes error -result "caparray: group a is given twice"

test caparray-3.15 {a group without a count fails} -body {
    caparray::place {{a 16} b} 4 4
} -returnCodes error -result "caparray: group 'b' is not a name and a count"

test caparray-3.16 {a group with a third field fails} -body {
    caparray::place {{a 14 x} {b 2}} 4 4
} -returnCodes error -result "caparray: group 'a 14 x' is not a name and a count"

test caparray-3.17 {a word for the rows fails} -body {
    caparray::place {{a 16}} four 4
} -returnCodes error -result "caparray: the grid must have an even number of rows and columns, not four x 4"

# SLICES
test caparray-4.0 {slices of one unit give each unit its own net} -body {
    lsort [dict values [caparray::slices [dict create {0 0} x {0 1} x {1 0} y {1 1} y] 1]]
} -result {x_1 x_2 y_1 y_2}

test caparray-4.1 {slices of no units fail} -body {
    caparray::slices [dict create {0 0} x] 0
} -returnCodes error -result "caparray: a slice must hold a whole number of 1 or more units, not '0'"

test caparray-4.2 {a word for the slice size fails} -body {
    caparray::slices [dict create {0 0} x] many
} -returnCodes error -result "caparray: a slice must hold a whole number of 1 or more units, not 'many'"

# ORDER OF THE GROUPS
# The result must follow the counts, not the order in which the groups are
# given, so each case is run in both orders.
test caparray-5.0 {the odd units of the smallest odd groups take the innermost pair, in both orders} -body {
    set groups {{big 10} {p 1} {q 1} {r 3} {s 1}}
    set inner [lindex [caparray::pairs 4 4] 0]
    lmap order [list $groups [lreverse $groups]] {
        set small [caparray::place $order 4 4]
        lsort [lmap cell $inner {dict get $small $cell}]
    }
} -result {{p q} {q s}}

test caparray-5.1 {on a tie of shares the larger group takes the pair, in both orders} -body {
    set groups {{a 4} {b 12}}
    lassign [lindex [caparray::pairs 4 4] 0] cell
    lmap order [list $groups [lreverse $groups]] {
        dict get [caparray::place $order 4 4] $cell
    }
} -result {b b}

test caparray-5.2 {the smaller share owed takes the next pair, in both orders} -body {
    set groups {{a 4} {b 12}}
    lassign [lindex [caparray::pairs 4 4] 1] cell
    lmap order [list $groups [lreverse $groups]] {
        dict get [caparray::place $order 4 4] $cell
    }
} -result {a a}

# DRAWING WITHOUT MAGIC
# The stand-ins record each paint call and are removed at the end of the
# file, so that the checks ahead of painting can be tried in plain tclsh.
set own_magic [expr {![namespace exists ::magic]}]
if {$own_magic} {
    namespace eval ::magic {
        variable painted {}
        proc box {args} {}
        proc paint {type} {variable painted; lappend painted $type}
        proc label {args} {}
        proc port {args} {}
    }
}

proc painted {script} {
    set ::magic::painted {}
    set status [catch {uplevel 1 $script} message]
    list $status $message [llength $::magic::painted]
}

# Two rows. The last row holds the given nets, one a column and the last
# repeated, and the first row one net.
proc band_nets {cols distinct} {
    set nets [dict create]
    for {set col 0} {$col < $cols} {incr col} {
        dict set nets [list 0 $col] a
        dict set nets [list 1 $col] n[expr {min($col, $distinct - 1)}]
    }
    return $nets
}

# Band of a row: the pitch less the landing, the shield's wide space below
# the shield and the hop's end and the wider of the track and shield spaces
# above it. Each track takes its width and one track space. The shield lies
# on the metal below the bottom plate and the tracks one metal lower.
set pitch [kit get style.unitcap.pitch]
set shield [kit above [kit get device.mim.bottom] -1]
set track_level [kit above $shield -1]
set m1_space [kit get rule.$track_level.space]
set m2_wide [kit get rule.$shield.wide_space]
set band [expr {$pitch - [kit get rule.[kit via $shield].size] - $m2_wide - [kit get rule.[kit via $track_level].below_enc_end] - max($m1_space, $m2_wide)}]
set tracks [expr {int(($band + $m1_space) / ([kit get style.caparray.track] + $m1_space))}]

# TRACKS
test caparray-6.0 {a row of as many nets as its band holds tracks is drawn} -body {
    set array [caparray::draw [band_nets [expr {$tracks + 1}] $tracks] 2 [expr {$tracks + 1}] {w 4.0 l 4.0}]
    llength [dict get $array nets]
} -result [expr {$tracks + 1}]

test caparray-6.1 {a row of one net more than its band holds fails} -body {
    caparray::draw [band_nets [expr {$tracks + 1}] [expr {$tracks + 1}]] 2 [expr {$tracks + 1}] {w 4.0 l 4.0}
} -returnCodes error -result "caparray: row 1 needs [expr {$tracks + 1}] tracks, its band holds $tracks"

test caparray-6.2 {the table gives a band of more than one track} -body {
    expr {$tracks > 1}
} -result 1

# Track width that fills the band with exactly two tracks. A track that
# wide is past the wide width, so it keeps the wide space.
set exact [format %.6g [expr {round(($band - $m1_space) / 2.0 / [kit get grid]) * [kit get grid]}]]
set wide_space [caparray::space $track_level $exact]
set exact [format %.6g [expr {round(($band - $wide_space) / 2.0 / [kit get grid]) * [kit get grid]}]]

test caparray-6.3 {two tracks that fill the band exactly are drawn} -setup {
    kit::define::set_value style.caparray.track $exact
} -body {
    lindex [painted {caparray::draw [band_nets 3 2] 2 3 {w 4.0 l 4.0}}] 0
} -cleanup {
    kit load sky130A
} -result 0

test caparray-6.4 {three tracks of that width fail} -setup {
    kit::define::set_value style.caparray.track $exact
} -body {
    caparray::draw [band_nets 3 3] 2 3 {w 4.0 l 4.0}
} -cleanup {
    kit load sky130A
} -returnCodes error -result "caparray: row 1 needs 3 tracks, its band holds 2"

test caparray-6.5 {two tracks one grid step wider than that fail} -setup {
    kit::define::set_value style.caparray.track [expr {$exact + [kit get grid]}]
} -body {
    caparray::draw [band_nets 3 2] 2 3 {w 4.0 l 4.0}
} -cleanup {
    kit load sky130A
} -returnCodes error -result "caparray: row 1 needs 2 tracks, its band holds 1"

# SPACE BY WIDTH
test caparray-6.6 {a wire at the wide width keeps the plain space, one a grid step wider the wide space, on every kit} -body {
    lmap name {sky130A ihp-sg13g2} {
        kit load $name
        set metal [kit above [kit get device.mim.bottom] -2]
        set wide [kit get rule.$metal.wide]
        list [expr {[caparray::space $metal $wide] == [kit get rule.$metal.space]}] \
            [expr {[caparray::space $metal [expr {$wide + [kit get grid]}]] == [kit get rule.$metal.wide_space]}]
    }
} -cleanup {
    kit load sky130A
} -result {{1 1} {1 1}}

test caparray-6.7 {the table's bus tracks and trunks keep the space for their width on ihp-sg13g2} -body {
    kit load ihp-sg13g2
    set bottom [kit get device.mim.bottom]
    list [expr {[kit get style.caparray.track] <= [kit get rule.[kit above $bottom -2].wide]}] \
        [caparray::space $bottom [kit get style.caparray.trunk]]
} -cleanup {
    kit load sky130A
} -result {1 0.6}

# TOWERS
# A tower centred half a grid step off the grid still draws every cut at
# exactly its size.
test caparray-6.8 {a tower's cuts keep their size when its centre is off the grid} -setup {
    rename ::magic::box ::magic::box_kept
    rename ::magic::paint ::magic::paint_kept
    proc ::magic::box {args} {set ::magic::last [lrange $args 1 end]}
    proc ::magic::paint {type} {lappend ::magic::shapes [list $type $::magic::last]}
    set ::magic::shapes {}
} -body {
    set result {}
    foreach name {sky130A ihp-sg13g2} {
        kit load $name
        set ::magic::shapes {}
        set grid [kit get grid]
        caparray::tower [kit metal 1] [kit get device.mim.top] [list 0 0 [expr {$grid * 61}] [expr {$grid * 61}]]
        set vias [lmap via [kit get stack.vias] {kit get layer.$via}]
        foreach shape $::magic::shapes {
            lassign $shape type box
            set index [lsearch -exact $vias $type]
            if {$index < 0} continue
            lassign $box x0 y0 x1 y1
            set size [draw::internal [kit get rule.[lindex [kit get stack.vias] $index].size]]
            if {$x1 - $x0 != $size || $y1 - $y0 != $size} {
                lappend result "$name $type $box"
            }
        }
    }
    set result
} -cleanup {
    rename ::magic::box {}
    rename ::magic::paint {}
    rename ::magic::box_kept ::magic::box
    rename ::magic::paint_kept ::magic::paint
    kit load sky130A
} -result {}

# NETS AND SIZES
test caparray-7.0 {a unit without a net fails before anything is painted} -body {
    painted {caparray::draw [dict remove [band_nets 4 2] {1 3}] 2 4 {w 4.0 l 4.0}}
} -result {1 {caparray: no net for unit 1 3} 0}

test caparray-7.1 {a net for a unit outside the grid fails before anything is painted} -body {
    painted {caparray::draw [dict replace [band_nets 4 2] {2 0} a] 2 4 {w 4.0 l 4.0}}
} -result {1 {caparray: a net is given for unit 2 0, outside the 2 x 4 grid} 0}

test caparray-7.2 {a grid of no columns fails} -body {
    painted {caparray::draw {} 2 0 {w 4.0 l 4.0}}
} -result {1 {caparray: the grid must have a whole number of rows and columns, not 2 x 0} 0}

test caparray-7.3 {a word for the rows fails} -body {
    painted {caparray::draw [band_nets 4 2] two 4 {w 4.0 l 4.0}}
} -result {1 {caparray: the grid must have a whole number of rows and columns, not two x 4} 0}

test caparray-7.4 {a word for the unit width fails before anything is painted} -body {
    painted {caparray::draw [band_nets 4 2] 2 4 {w abc l 4.0}}
} -result {1 {unitcap: w = 'abc' is not a number} 0}

test caparray-7.5 {a unit length below the MiM minimum fails} -body {
    set below [format %.6g [expr {[kit get device.mim.wmin] - [kit get grid]}]]
    lrange [painted {caparray::draw [band_nets 4 2] 2 4 [dict create w 4.0 l $below]}] 0 0
} -result 1

test caparray-7.6 {a single row and column is drawn} -body {
    lindex [painted {caparray::draw {{0 0} a} 1 1 {w 4.0 l 4.0}}] 0
} -result 0

test caparray-7.7 {rows with a leading zero fail} -body {
    painted {caparray::draw [band_nets 4 2] 02 4 {w 4.0 l 4.0}}
} -result {1 {caparray: the grid must have a whole number of rows and columns, not 02 x 4} 0}

test caparray-7.8 {a grid of no rows fails} -body {
    painted {caparray::draw {} 0 4 {w 4.0 l 4.0}}
} -result {1 {caparray: the grid must have a whole number of rows and columns, not 0 x 4} 0}

if {$own_magic} {
    namespace delete ::magic
}

test caparray-pairs-grid {a 4 x 6 grid gives 12 point-symmetric pairs inside it, each cell once} -body {
    set pairs [caparray::pairs 4 6]
    set cells [concat {*}$pairs]
    list [llength $pairs] [llength [lsort -unique $cells]] \
        [lsort -unique [lmap cell $cells {lassign $cell row col; expr {$row >= 0 && $row < 4 && $col >= 0 && $col < 6}}]] \
        [lsort -unique [lmap pair $pairs {lassign $pair a b; expr {[lindex $a 0] + [lindex $b 0] == 3 && [lindex $a 1] + [lindex $b 1] == 5}}]]
} -result {12 24 1 1}

cleanupTests
