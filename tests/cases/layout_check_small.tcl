# A 6 x 6 array of three groups drawn in Magic for the layout check tests.
# Rows are listed top first; the centroids are worked out in tests/layout_check.test.
# Called with OUT set: magic -dnull -noconsole -rcfile RC tests/cases/layout_check_small.tcl

set status 1
if {[catch {
    set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    source [file join $root lib laccell.tcl]
    kit load sky130A
    set rows {
        {a a b b c c}
        {a b a a b a}
        {b a c a a b}
        {b a c a a b}
        {a b a a b a}
        {c c b b a a}
    }
    set nets [dict create]
    set row 6
    foreach line $rows {
        incr row -1
        set col 0
        foreach net $line {
            dict set nets [list $row $col] $net
            incr col
        }
    }
    draw::cell small_array
    set array [caparray::draw $nets 6 6 0 0 4.0 4.0]
    set index 0
    draw::pin top m5 {*}[dict get $array pins top] [incr index]
    foreach net [dict get $array nets] {
        draw::pin $net m3 {*}[dict get $array pins $net] [incr index]
    }
    draw::pin vss m1 {*}[dict get $array pins vss] [incr index]
    draw::write small_array $::env(OUT)
    set status 0
} message]} {
    puts "small array: $message"
}
exit $status
