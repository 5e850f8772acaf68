package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib caparray.tcl]
source [file join $root cells cdac_plan.tcl]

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

cleanupTests
