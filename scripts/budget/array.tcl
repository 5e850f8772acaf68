set status 0
if {[catch {
    set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    source [file join $root lib laccell.tcl]
    kit load sky130A

    set name budget_array
    set rows 34
    set columns 34
    set pitch [kit get style.unitcap.pitch]
    set width [expr {$columns * $pitch}]
    draw::cell $name

    # UNITS AND ROW LINES
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $pitch}]
        for {set column 0} {$column < $columns} {incr column} {
            set unit [unitcap::draw [expr {$column * $pitch}] $y {w 4.0 l 4.0}]
        }
        lassign [dict get $unit landing] x0 y0 x1 y1
        set line($row) [draw::rect [dict get $unit layers landing] 0 $y0 $width $y1]
    }

    # PORTS
    draw::pin top [dict get $unit layers mesh] {*}[dict get $unit mesh_x] 1
    for {set row 0} {$row < $rows} {incr row} {
        draw::pin bot[expr {$row + 1}] [dict get $unit layers landing] {*}$line($row) [expr {$row + 2}]
    }

    draw::write $name [file join $root build budget] \
        [list 0 0 $width [expr {$rows * $pitch}]]
} message]} {
    puts stderr "array: $message"
    puts stderr $::errorInfo
    set status 1
}
exit $status
