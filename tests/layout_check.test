package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib kit.tcl]
source [file join $root lib check.tcl]
kit load sky130A

set magicrc [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] sky130A libs.tech magic sky130A.magicrc]
set work [file join $root build tests layout_check]

# Runs the layout check on a drawn cell; returns {exit_status output}
proc run_check {cell layout} {
    global root magicrc
    set status [catch {
        exec env KIT=sky130A CELL=$cell LAYOUT=$layout magic -dnull -noconsole -rcfile $magicrc \
            [file join $root scripts layout_check.tcl] 2>@1
    } output]
    set lines [lmap line [split $output \n] {expr {[string match "layout check:*" $line] ? $line : [continue]}}]
    return [list $status [join $lines \n]]
}

# A grid with a full dummy ring around the given active rows (top first)
proc ring_grid {active} {
    set rows [expr {[llength $active] + 2}]
    set cols [expr {[llength [lindex $active 0]] + 2}]
    set cells [dict create]
    for {set row 0} {$row < $rows} {incr row} {
        for {set col 0} {$col < $cols} {incr col} {
            dict set cells [list $row $col] {vss vss}
        }
    }
    set row [expr {$rows - 1}]
    foreach line $active {
        incr row -1
        set col 0
        foreach net $line {
            dict set cells [list $row [incr col]] [list top $net]
        }
    }
    return [list $rows $cols $cells]
}

# THE JUDGEMENT, WITHOUT MAGIC
test layout_check-1.0 {slice numbers are dropped from the group name} -body {
    list [check::group b1_7] [check::group b12] [check::group bt]
} -result {b1 b12 bt}

test layout_check-1.1 {a centroid exactly one pitch away passes} -body {
    # x sits at active columns 0 and 1 of the top row of a 2 x 4 block:
    # centre column 1.5, so dx = -1.0, and row 1 against the centre 0.5 of
    # the active rows, so dy = 0.5; distance 1.118. The limit is set to it.
    lassign [ring_grid {{x x y y} {y y y y}}] rows cols cells
    lassign [check::units $rows $cols $cells top vss 1.1181] failures report
    set failures
} -result {}

test layout_check-1.2 {the same centroid just past the limit fails} -body {
    lassign [ring_grid {{x x y y} {y y y y}}] rows cols cells
    lassign [check::units $rows $cols $cells top vss 1.1180] failures report
    set failures
} -result {{group x centroid 1.1180 pitches from the centre, more than 1.118}}

test layout_check-1.3 {the worst of two unequal centroids is named, x first} -body {
    # x: columns 0, 1 of the top row, distance 1.118; y: the other six
    # units, centre (1.833, 0.333) against (1.5, 0.5), distance 0.3727
    lassign [ring_grid {{x x y y} {y y y y}}] rows cols cells
    lassign [check::units $rows $cols $cells top vss 2.0] failures report
    lindex $report end
} -result {worst centroid x 1.1180 pitches}

test layout_check-1.4 {the worst of two unequal centroids is named, y first} -body {
    lassign [ring_grid {{y y x x} {x x x x}}] rows cols cells
    lassign [check::units $rows $cols $cells top vss 2.0] failures report
    lindex $report end
} -result {worst centroid y 1.1180 pitches}

test layout_check-1.5 {a missing dummy fails} -body {
    lassign [ring_grid {{a a} {a a}}] rows cols cells
    dict unset cells {0 2}
    lindex [check::units $rows $cols $cells top vss] 0
} -result {{dummy missing at row 0 column 2}}

test layout_check-1.6 {a dummy on another net fails} -body {
    lassign [ring_grid {{a a} {a a}}] rows cols cells
    dict set cells {3 0} {vss a}
    lindex [check::units $rows $cols $cells top vss] 0
} -result {{dummy at row 3 column 0 is on vss and a, not vss}}

test layout_check-1.7 {a unit whose top plate is on its bottom net fails} -body {
    lassign [ring_grid {{a a} {a a}}] rows cols cells
    dict set cells {1 1} {a a}
    lindex [check::units $rows $cols $cells top vss] 0
} -result {{unit at row 1 column 1 has its top plate on a}}

# READING THE EXTRACTION
test layout_check-2.0 {a missing extraction file fails} -body {
    check::mim_devices [file join $work no_such.ext]
} -returnCodes error -match glob -result "check: no extraction file *no_such.ext"

test layout_check-2.1 {an extraction with no scale line fails} -setup {
    file mkdir $work
    set path [file join $work noscale.ext]
    set handle [open $path w]
    puts $handle {device csubckt sky130_fd_pr__cap_mim_m3_1 500 529 501 530 w=800 l=800 "None" "top" 3072 0 "bot" 0}
    close $handle
} -body {
    check::mim_devices $path
} -returnCodes error -result "check: [file join $work noscale.ext] has a device before its scale line"

test layout_check-2.2 {a garbled device position fails} -setup {
    file mkdir $work
    set path [file join $work garbled.ext]
    set handle [open $path w]
    puts $handle "scale 1000 1 500000"
    puts $handle {device csubckt sky130_fd_pr__cap_mim_m3_1 5x0 529 501 530 w=800 l=800 "None" "top" 3072 0 "bot" 0}
    close $handle
} -body {
    check::mim_devices $path
} -returnCodes error -match glob -result "check: cannot read the position of: *"

test layout_check-2.3 {a device line of the unit is read in um} -setup {
    file mkdir $work
    set path [file join $work one.ext]
    set handle [open $path w]
    puts $handle "scale 1000 1 500000"
    puts $handle {device csubckt sky130_fd_pr__cap_mim_m3_1 500 529 501 530 w=800 l=800 "None" "top" 3072 0 "bot" 0}
    close $handle
} -body {
    lassign [lindex [check::mim_devices $path] 0] x y top bottom
    list [format %.3f $x] [format %.3f $y] $top $bottom
} -result {2.500 2.645 top bot}

test layout_check-2.4 {a unit off the pitch grid fails} -body {
    check::grid {{0.0 0.0 top a} {9.5 0.0 top a}} 9.0
} -returnCodes error -result "check: unit at (9.5, 0.0) um is off the 9.0 um grid"

test layout_check-2.5 {no unit at all fails} -body {
    check::grid {} 9.0
} -returnCodes error -result "check: the layout holds no MiM unit"

# DRAWN IN MAGIC
set small_out [file join $work small]
set small_built [expr {![catch {
    file mkdir $small_out
    exec env OUT=$small_out magic -dnull -noconsole -rcfile $magicrc \
        [file join $root tests cases layout_check_small.tcl] 2>@1
}]}]

test layout_check-3.0 {the small array draws} -body {
    set small_built
} -result 1

test layout_check-3.1 {centroids read back from the small array agree with the hand calculation} -body {
    # Active columns and rows 0 to 5, centre (2.5, 2.5).
    # c: columns 4 5 2 2 0 1 -> 14/6 = 2.3333, rows 5 5 3 2 0 0 -> 2.5,
    #    distance 0.1667
    # b: columns sum 30 -> 2.5, rows sum 30 -> 2.5, distance 0
    # a: columns sum 46 -> 2.5556, rows sum 45 -> 2.5, distance 0.0556
    lassign [run_check small_array [file join $small_out small_array.mag]] status output
    list $status [lmap line [split $output \n] {
        expr {[string match "layout check: group*" $line] || [string match "layout check: worst*" $line] ? $line : [continue]}
    }]
} -result {0 {{layout check: group a units 18 centroid 0.0556 pitches} {layout check: group b units 12 centroid 0.0000 pitches} {layout check: group c units 6 centroid 0.1667 pitches} {layout check: worst centroid c 0.1667 pitches}}}

test layout_check-3.2 {the small array's dummy ring and guard ring are complete} -body {
    lassign [run_check small_array [file join $small_out small_array.mag]] status output
    lmap line [split $output \n] {
        expr {[string match "*dumm*" $line] || [string match "*guard*" $line] || [string match "*PASS*" $line] ? $line : [continue]}
    }
} -result {{layout check: dummies 28 of 28} {layout check: guard ring bottom closed} {layout check: guard ring top closed} {layout check: guard ring left closed} {layout check: guard ring right closed} {layout check: PASS small_array}}

test layout_check-3.3 {a missing layout file fails} -body {
    run_check small_array [file join $small_out none.mag]
} -match glob -result {1 {layout check: FAIL layout check: no layout *none.mag}}

test layout_check-3.4 {a garbled layout file fails} -setup {
    set garbled [file join $small_out garbled.mag]
    set handle [open $garbled w]
    puts $handle "magic\ntech sky130A\n<< metal1 >>\nrect 0 0 zz\n"
    close $handle
} -body {
    lindex [run_check garbled $garbled] 0
} -result 1

cleanupTests
