package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib kit.tcl]
source [file join $root lib check.tcl]
kit load sky130A

set magicrc [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] sky130A libs.tech magic sky130A.magicrc]
set work [file join $root build tests layout_check]

# Runs the layout check on a drawn cell; returns {exit_status output}
proc run_check {cell layout plan} {
    global root magicrc
    set status [catch {
        exec env KIT=sky130A CELL=$cell LAYOUT=$layout PLAN=$plan magic -dnull -noconsole -rcfile $magicrc \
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

# The plan that ring_grid draws: each net its own group, counted as drawn
proc ring_plan {active} {
    set nets [dict create]
    set groups [dict create]
    set row [llength $active]
    foreach line $active {
        incr row -1
        set col 0
        foreach net $line {
            dict set nets [list $row $col] $net
            dict incr groups [check::group $net]
            incr col
        }
    }
    dict create nets $nets groups $groups
}

# Judges a ring grid against the plan of the active rows given
proc judge {active {drawn {}} {limit 1.0}} {
    lassign [ring_grid [expr {$drawn eq "" ? $active : $drawn}]] rows cols cells
    check::units $rows $cols $cells [ring_plan $active] top vss $limit
}

# THE JUDGEMENT, WITHOUT MAGIC
test layout_check-1.0 {slice numbers are dropped from the group name} -body {
    list [check::group b1_7] [check::group b12] [check::group bt]
} -result {b1 b12 bt}

test layout_check-1.1 {a centroid exactly one pitch away passes} -body {
    # x sits at active columns 0 and 1 of the top row of a 2 x 4 block:
    # centre column 1.5, so dx = -1.0, and row 1 against the centre 0.5 of
    # the active rows, so dy = 0.5; distance 1.118. The limit is set to it.
    lindex [judge {{x x y y} {y y y y}} {} 1.1181] 0
} -result {}

test layout_check-1.1.1 {a centroid at exactly one pitch meets a limit of one pitch} -body {
    # x holds active columns 0 and 1 of both rows: centre (0.5, 0.5)
    # against (1.5, 0.5), distance exactly 1
    lindex [judge {{x x y y} {x x y y}} {} 1.0] 0
} -result {}

test layout_check-1.2 {the same centroid just past the limit fails} -body {
    lindex [judge {{x x y y} {y y y y}} {} 1.1180] 0
} -result {{group x centroid 1.1180 pitches from the centre, more than 1.118}}

test layout_check-1.3 {the worst of two unequal centroids is named, x first} -body {
    # x: columns 0, 1 of the top row, distance 1.118; y: the other six
    # units, centre (1.833, 0.333) against (1.5, 0.5), distance 0.3727
    lindex [judge {{x x y y} {y y y y}} {} 2.0] 1 end
} -result {worst centroid x 1.1180 pitches}

test layout_check-1.4 {the worst of two unequal centroids is named, y first} -body {
    lindex [judge {{y y x x} {x x x x}} {} 2.0] 1 end
} -result {worst centroid y 1.1180 pitches}

test layout_check-1.5 {a missing dummy fails} -body {
    lassign [ring_grid {{a a} {a a}}] rows cols cells
    dict unset cells {0 2}
    lindex [check::units $rows $cols $cells [ring_plan {{a a} {a a}}]] 0
} -result {{dummy missing at row 0 column 2}}

test layout_check-1.6 {a dummy with its bottom plate on another net fails} -body {
    lassign [ring_grid {{a a} {a a}}] rows cols cells
    dict set cells {3 0} {vss a}
    lindex [check::units $rows $cols $cells [ring_plan {{a a} {a a}}]] 0
} -result {{dummy at row 3 column 0 is on vss and a, not vss}}

test layout_check-1.7 {a dummy with its top plate on another net fails} -body {
    lassign [ring_grid {{a a} {a a}}] rows cols cells
    dict set cells {0 3} {top vss}
    lindex [check::units $rows $cols $cells [ring_plan {{a a} {a a}}]] 0
} -result {{dummy at row 0 column 3 is on top and vss, not vss}}

test layout_check-1.8 {a unit whose top plate is on its bottom net fails} -body {
    lassign [ring_grid {{a a} {a a}}] rows cols cells
    dict set cells {1 1} {a a}
    lindex [check::units $rows $cols $cells [ring_plan {{a a} {a a}}]] 0
} -result {{unit at row 1 column 1 has its top plate on a} {slice a has 3 units, the plan 4} {group a has 3 units, the design set 4}}

test layout_check-1.9 {a missing interior unit fails} -body {
    lassign [ring_grid {{a b} {b a}}] rows cols cells
    dict unset cells {2 1}
    lindex [check::units $rows $cols $cells [ring_plan {{a b} {b a}}]] 0
} -result {{unit missing at row 2 column 1} {slice a has 1 units, the plan 2} {group a has 1 units, the design set 2}}

# NETS AND COUNTS AGAINST THE PLAN
test layout_check-4.0 {two units of different groups exchanged fail on both nets, with counts unchanged} -body {
    lindex [judge {{a b b b} {b b b a}} {{b a b b} {b b b a}}] 0
} -result {{unit at row 2 column 1 is on b, the plan has a} {unit at row 2 column 2 is on a, the plan has b}}

test layout_check-4.1 {the same exchange the other way round fails the same} -body {
    lindex [judge {{b a b b} {b b b a}} {{a b b b} {b b b a}}] 0
} -result {{unit at row 2 column 1 is on a, the plan has b} {unit at row 2 column 2 is on b, the plan has a}}

test layout_check-4.2 {a slice one unit short fails on its count and its group's} -body {
    lindex [judge {{b1_1 b1_1 b1_2 b1_2} {b1_2 b1_1 c c}} {{b1_1 b1_1 b1_2 b1_2} {b1_2 c c c}}] 0
} -result {{unit at row 1 column 2 is on c, the plan has b1_1} {slice b1_1 has 2 units, the plan 3} {slice c has 3 units, the plan 2} {group b1 has 5 units, the design set 6} {group c has 3 units, the design set 2}}

test layout_check-4.3 {a group count one short of the design set fails, one over too} -body {
    # the plan's nets agree with the drawing; only the design count differs
    lassign [ring_grid {{a a} {b b}}] rows cols cells
    set plan [ring_plan {{a a} {b b}}]
    dict set plan groups {a 3 b 1}
    lindex [check::units $rows $cols $cells $plan] 0
} -result {{group a has 2 units, the design set 3} {group b has 2 units, the design set 1}}

test layout_check-4.4 {counts equal to the design set pass} -body {
    lassign [ring_grid {{a a} {b b}}] rows cols cells
    set plan [ring_plan {{a a} {b b}}]
    dict set plan groups {a 2 b 2}
    lindex [check::units $rows $cols $cells $plan] 0
} -result {}

test layout_check-4.5 {a group that the design set does not hold fails} -body {
    lassign [ring_grid {{a a} {b b}}] rows cols cells
    set plan [ring_plan {{a a} {b b}}]
    dict set plan groups {a 2}
    lindex [check::units $rows $cols $cells $plan] 0
} -result {{group b has 2 units, the design set 0}}

test layout_check-4.6 {a grid of another size than the plan fails} -body {
    lassign [ring_grid {{a a a} {a a a}}] rows cols cells
    lindex [check::units $rows $cols $cells [ring_plan {{a a} {a a}}]] 0 0
} -result {the grid is 4 x 5, the plan needs 4 x 4}

test layout_check-4.7 {a plan without design counts fails} -body {
    lassign [ring_grid {{a a} {a a}}] rows cols cells
    check::units $rows $cols $cells [dict create nets [dict get [ring_plan {{a a} {a a}}] nets]]
} -returnCodes error -result {check: the plan has no groups}

# READING THE EXTRACTION
test layout_check-2.0 {a missing extraction file fails} -body {
    check::mim_devices [file join $work no_such.ext]
} -returnCodes error -match glob -result "check: no extraction file *no_such.ext"

test layout_check-2.1 {a position is read alike under the scale lines of sky130A and ihp-sg13g2} -setup {
    file mkdir $work
    set path [file join $work scales.ext]
} -body {
    set found {}
    foreach {kit scale model} {sky130A 500000 sky130_fd_pr__cap_mim_m3_1 ihp-sg13g2 0.5 cap_cmim} {
        kit load $kit
        set handle [open $path w]
        puts $handle "scale 1000 1 $scale"
        puts $handle "device csubckt $model 59900 651 59901 652 w=800 l=800 \"None\" \"vss\" 2880 0 \"vss\" 0"
        close $handle
        lassign [lindex [check::mim_devices $path] 0] x y
        lappend found [format "%.3f %.3f" $x $y]
    }
    set found
} -cleanup {
    kit load sky130A
} -result {{299.500 3.255} {299.500 3.255}}

test layout_check-2.10 {a device of another kit's model is not a unit} -setup {
    file mkdir $work
    set path [file join $work other_model.ext]
    set handle [open $path w]
    puts $handle "scale 1000 1 0.5"
    puts $handle {device csubckt cap_cmim 500 529 501 530 w=800 l=800 "None" "top" 3072 0 "bot" 0}
    close $handle
} -body {
    check::mim_devices $path
} -result {}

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

test layout_check-2.6 {two units in one cell of the grid fail} -body {
    check::grid {{0.0 0.0 top a} {9.0 0.0 top a} {9.0 0.0 top b}} 9.0
} -returnCodes error -result "check: two units at row 0 column 1"

test layout_check-2.7 {a device line whose terminals cannot be read fails} -setup {
    file mkdir $work
    set path [file join $work terminals.ext]
    set handle [open $path w]
    puts $handle "scale 1000 1 500000"
    puts $handle {device csubckt sky130_fd_pr__cap_mim_m3_1 500 529 501 530 w=800 l=800 "None" "top" 3072 0}
    close $handle
} -body {
    check::mim_devices $path
} -returnCodes error -match glob -result "check: cannot read the terminals of: *"

test layout_check-2.5 {no unit at all fails} -body {
    check::grid {} 9.0
} -returnCodes error -result "check: the layout holds no MiM unit"

# ENCLOSURE
# Outer box 0 0 10 10 against an inner box that touches, or comes within
# 0.005 um of, one side at a time.
test layout_check-2.8 {an inner box 0.005 inside each side is enclosed} -body {
    check::encloses {0 0 10 10} {0.005 0.005 9.995 9.995}
} -result 1

foreach {side inner} {
    left   {0 1 9 9}
    bottom {1 0 9 9}
    right  {1 1 10 9}
    top    {1 1 9 10}
} {
    test layout_check-2.9.$side "an inner box flush with the $side side is not enclosed" -body {
        check::encloses {0 0 10 10} $inner
    } -result 0
}

# DRAWN IN MAGIC
set small_out [file join $work small]
file delete -force $small_out
file mkdir $small_out
set small_status [catch {
    exec env OUT=$small_out magic -dnull -noconsole -rcfile $magicrc \
        [file join $root tests cases layout_check_small.tcl] 2>@1
} small_output]
set small_plan [file join $root tests cases layout_check_small_plan.tcl]

# The check's lines that start with the given words
proc lines_of {output patterns} {
    lmap line [split $output \n] {
        set keep 0
        foreach pattern $patterns {
            if {[string match "layout check: $pattern" $line]} {set keep 1}
        }
        expr {$keep ? $line : [continue]}
    }
}

test layout_check-3.0 {the small arrays draw, and Magic says so on its last line} -body {
    list $small_status [lindex [split [string trim $small_output] \n] end] \
        [expr {[file size [file join $small_out small_array.mag]] > 0}]
} -result {0 {small array: drawn} 1}

test layout_check-3.1 {centroids read back from the small array agree with the hand calculation} -body {
    # Active columns and rows 0 to 5, centre (2.5, 2.5).
    # c: columns 4 5 2 2 0 1 -> 14/6 = 2.3333, rows 5 5 3 2 0 0 -> 2.5,
    #    distance 0.1667
    # b: columns sum 30 -> 2.5, rows sum 30 -> 2.5, distance 0
    # a: columns sum 46 -> 2.5556, rows sum 45 -> 2.5, distance 0.0556
    lassign [run_check small_array [file join $small_out small_array.mag] $small_plan] status output
    list $status [lines_of $output {group* worst*}]
} -result {0 {{layout check: group a units 18 centroid 0.0556 pitches} {layout check: group b units 12 centroid 0.0000 pitches} {layout check: group c units 6 centroid 0.1667 pitches} {layout check: worst centroid c 0.1667 pitches}}}

test layout_check-3.2 {the small array's dummy ring and guard ring are complete} -body {
    lassign [run_check small_array [file join $small_out small_array.mag] $small_plan] status output
    lines_of $output {*dumm* *guard* PASS*}
} -result {{layout check: dummies 28 of 28} {layout check: guard ring bottom closed} {layout check: guard ring top closed} {layout check: guard ring left closed} {layout check: guard ring right closed} {layout check: PASS small_array}}

test layout_check-3.3 {a missing layout file fails} -body {
    run_check small_array [file join $small_out none.mag] $small_plan
} -match glob -result {1 {layout check: FAIL layout check: no layout *none.mag}}

test layout_check-3.4 {a garbled layout file fails} -setup {
    set garbled [file join $small_out garbled.mag]
    set handle [open $garbled w]
    puts $handle "magic\ntech sky130A\n<< metal1 >>\nrect 0 0 zz\n"
    close $handle
} -body {
    lindex [run_check garbled $garbled $small_plan] 0
} -result 1

test layout_check-3.5 {two drawn units of groups a and b exchanged fail on their nets} -body {
    lassign [run_check small_swapped [file join $small_out small_swapped.mag] $small_plan] status output
    list $status [lines_of $output FAIL*]
} -result {1 {{layout check: FAIL unit at row 6 column 1 is on b, the plan has a} {layout check: FAIL unit at row 6 column 3 is on a, the plan has b}}}

test layout_check-3.6 {a drawn unit of group a moved to group b fails on its net and both counts} -body {
    lassign [run_check small_moved [file join $small_out small_moved.mag] $small_plan] status output
    list $status [lines_of $output FAIL*]
} -result {1 {{layout check: FAIL unit at row 1 column 6 is on b, the plan has a} {layout check: FAIL slice a has 17 units, the plan 18} {layout check: FAIL slice b has 13 units, the plan 12} {layout check: FAIL group a has 17 units, the design set 18} {layout check: FAIL group b has 13 units, the design set 12}}}

# The cut lies a third of the way along its side, so that it falls
# inside one half of the first split of the coverage search.
foreach side {bottom top left right} {
    test layout_check-3.7.1.$side "a cut off the middle of the $side side of the guard ring fails" -body {
        lassign [run_check small_gap_$side [file join $small_out small_gap_$side.mag] $small_plan] status output
        list $status [lines_of $output FAIL*]
    } -result [list 1 [list "layout check: FAIL guard ring side $side missing or open"]]
}

foreach side {bottom top left right} {
    test layout_check-3.7.$side "a cut in the $side side of the guard ring fails" -body {
        lassign [run_check small_open_$side [file join $small_out small_open_$side.mag] $small_plan] status output
        list $status [lines_of $output FAIL*]
    } -result [list 1 [list "layout check: FAIL guard ring side $side missing or open"]]
}

test layout_check-3.8 {the check fails when the rc file loaded no kit} -body {
    set status [catch {
        exec env KIT=sky130A CELL=small_array LAYOUT=[file join $small_out small_array.mag] PLAN=$small_plan \
            magic -dnull -noconsole -rcfile /dev/null [file join $root scripts layout_check.tcl] 2>@1
    } output]
    list $status [lines_of $output FAIL*]
} -match glob -result {1 {{layout check: FAIL technology sky130A is not loaded (Magic has '*'; PDK_ROOT *)}}}

test layout_check-3.9 {a cell that draws nothing is not written} -body {
    set status [catch {
        exec env OUT=$small_out magic -dnull -noconsole -rcfile $magicrc \
            [file join $root tests cases layout_empty_cell.tcl] 2>@1
    } output]
    list $status [lmap line [split $output \n] {expr {[string match "empty cell:*" $line] ? $line : [continue]}}] \
        [file exists [file join $small_out empty_cell.mag]]
} -result {1 {{empty cell: draw: cell empty_cell holds nothing}} 0}

test layout_check-3.10 {make layout-check without the PDK names it and fails} -body {
    set status [catch {exec make -s -C $root layout-check PDK_ROOT=/nonexistent 2>@1} output]
    list $status [string trim $output]
} -match glob -result {1 {make: no sky130A PDK under PDK_ROOT=/nonexistent*missing*}}

# make kits builds the kits in the order of their folders under cells/
test layout_check-3.11 {make signoff without the PDK names the first kit and fails} -body {
    set status [catch {exec make -s -C $root signoff PDK_ROOT=/nonexistent 2>@1} output]
    list $status [string trim $output]
} -match glob -result {1 {make: no ihp-sg13g2 PDK under PDK_ROOT=/nonexistent*missing*}}

# The work folder is kept for a failed run only.
if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $work
}

cleanupTests
