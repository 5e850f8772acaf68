# The 6 x 6 array of three groups that tests/cases/layout_check_small.tcl draws.
# Rows are listed top first; the centroids are worked out in tests/layout_check.test.

set small_rows {
    {a a b b c c}
    {a b a a b a}
    {b a c a a b}
    {b a c a a b}
    {a b a a b a}
    {c c b b a a}
}

# {row col} -> net, row 0 at the bottom
proc small_nets {rows} {
    set nets [dict create]
    set row [llength $rows]
    foreach line $rows {
        incr row -1
        set col 0
        foreach net $line {
            dict set nets [list $row $col] $net
            incr col
        }
    }
    return $nets
}

proc layout_plan {} {
    dict create nets [small_nets $::small_rows] groups {a 18 b 12 c 6}
}
