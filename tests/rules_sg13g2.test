package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set python [expr {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne "" ? $::env(PYTHON_EXE) : "python3"}]
set checker [file join $root scripts rules_sg13g2.py]
set work [file join $root build tests rules_sg13g2]
file delete -force $work
file mkdir $work
exec $python [file join $root tests cases rules_sg13g2_cases.py] $work

# Runs the check on a case; returns the exit status and the lines that are no PASS
proc rules {case} {
    set status [catch {exec $::python $::checker [file join $::work $case.gds] 2>@1} output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code ne "CHILDSTATUS"} {
            return [list crash $output]
        }
        set status [lindex [dict get $options -errorcode] 2]
        set output [regsub {\nchild process exited abnormally$} $output {}]
    }
    set lines [lmap line [split $output \n] {expr {[string match {*: PASS, *} $line] ? [continue] : $line}}]
    return [list $status {*}[string map [list "$::work/" ""] $lines]]
}

# LU.B
test rules_sg13g2-1.0 {N+ whose far end lies 19.9 um from the tie passes} -body {
    rules lu_strip_19p9
} -result {0 {rules sg13g2: PASS lu_strip_19p9 (0 of 12 rules violated)}}

test rules_sg13g2-1.0.1 {a passing LU.b reports the farthest N+} -body {
    set output [exec $python $checker [file join $work lu_strip_19p9.gds]]
    lindex [split $output \n] 0
} -result {LU.b: PASS, farthest N+ 19.900 um from a tie, 1 N+ areas, 1 ties (limit 20 um)}

test rules_sg13g2-1.1 {N+ whose far end lies 20.1 um from the tie fails} -body {
    rules lu_strip_20p1
} -result {1 {LU.b: FAIL, worst 20.100 um (limit 20 um), 1 violations, 1 N+ areas, 1 ties} {  LU.b at (21.099, 0.500): N+ lies 20.100 um from the nearest tie} {rules sg13g2: FAIL lu_strip_20p1 (1 of 12 rules violated)}}

test rules_sg13g2-1.2 {an N+ island ending 19.9 um from the tie passes} -body {
    lindex [rules lu_island_19p9] 0
} -result 0

test rules_sg13g2-1.3 {an N+ island 20.1 to 20.4 um away fails at its far side} -body {
    lrange [rules lu_island_20p1] 0 1
} -result {1 {LU.b: FAIL, worst 20.400 um (limit 20 um), 1 violations, 1 N+ areas, 1 ties}}

test rules_sg13g2-1.4 {the distance off the axes is Euclidean} -body {
    lrange [rules lu_diagonal_20p5] 0 1
} -result {1 {LU.b: FAIL, worst 20.893 um (limit 20 um), 1 violations, 1 N+ areas, 1 ties}}

test rules_sg13g2-1.5 {N+ without any tie fails} -body {
    lrange [rules lu_no_tie] 0 2
} -result {1 {LU.b: FAIL, worst no tie (limit 20 um), 1 violations, 1 N+ areas, 0 ties} {  LU.b at (0.500, 0.500): N+ area has no substrate tie in the layout}}

test rules_sg13g2-1.6 {N+ in an NWell is not judged} -body {
    rules lu_in_nwell
} -result {0 {rules sg13g2: PASS lu_in_nwell (0 of 12 rules violated)}}

test rules_sg13g2-1.7 {p+ in an NWell is no substrate tie} -body {
    lrange [rules lu_tie_in_nwell] 0 1
} -result {1 {LU.b: FAIL, worst 31.000 um (limit 20 um), 1 violations, 1 N+ areas, 1 ties}}

test rules_sg13g2-1.8 {the worst of 20.6 and 20.3 um is reported, the far one on the left} -body {
    rules lu_worst_left
} -result {1 {LU.b: FAIL, worst 20.600 um (limit 20 um), 2 violations, 2 N+ areas, 1 ties} {  LU.b at (-20.600, 0.500): N+ lies 20.600 um from the nearest tie} {  LU.b at (21.299, 0.500): N+ lies 20.300 um from the nearest tie} {rules sg13g2: FAIL lu_worst_left (1 of 12 rules violated)}}

test rules_sg13g2-1.9 {the worst of 20.3 and 20.6 um is reported, the far one on the right} -body {
    rules lu_worst_right
} -result {1 {LU.b: FAIL, worst 20.600 um (limit 20 um), 2 violations, 2 N+ areas, 1 ties} {  LU.b at (21.599, 0.500): N+ lies 20.600 um from the nearest tie} {  LU.b at (-20.300, 0.500): N+ lies 20.300 um from the nearest tie} {rules sg13g2: FAIL lu_worst_right (1 of 12 rules violated)}}

# WIDE METAL
test rules_sg13g2-2.0 {Metal1 at 0.21 um beside a 0.31 um line over a 1.1 um run fails} -body {
    rules m1_run1p1_s0p21
} -result {1 {M1.e Metal1: FAIL, worst 0.210 um (limit 0.22 um), 1 violations, 2 shapes, 1 wide} {  M1.e Metal1 at (0.415, 1.550): space 0.210 um over a run of 1.100 um beside a line wider than 0.3 um} {rules sg13g2: FAIL m1_run1p1_s0p21 (1 of 12 rules violated)}}

test rules_sg13g2-2.1 {Metal1 at 0.22 um over a 1.1 um run passes} -body {
    rules m1_run1p1_s0p22
} -result {0 {rules sg13g2: PASS m1_run1p1_s0p22 (0 of 12 rules violated)}}

test rules_sg13g2-2.2 {Metal1 at 0.21 and 0.22 um over a 0.9 um run pass} -body {
    list [lindex [rules m1_run0p9_s0p21] 0] [lindex [rules m1_run0p9_s0p22] 0]
} -result {0 0}

test rules_sg13g2-2.3 {a run of exactly 1 um is not past the limit} -body {
    lindex [rules m1_run1p0_s0p21] 0
} -result 0

test rules_sg13g2-2.4 {a 0.30 um Metal1 line is not wide} -body {
    lindex [rules m1_narrow_s0p21] 0
} -result 0

test rules_sg13g2-2.5 {Metal3 at 0.23 um beside a 0.4 um line fails, at 0.24 um passes} -body {
    list [lrange [rules m3_s0p23] 0 1] [lindex [rules m3_s0p24] 0]
} -result {{1 {Mn.e Metal3: FAIL, worst 0.230 um (limit 0.24 um), 1 violations, 2 shapes, 1 wide}} 0}

test rules_sg13g2-2.6 {a 0.39 um Metal3 line is not wide} -body {
    lindex [rules m3_narrow_s0p23] 0
} -result 0

test rules_sg13g2-2.7 {a 10.1 um Metal2 pair at 0.59 um fails once, at 0.6 um passes} -body {
    list [lrange [rules m2_big_s0p59] 0 2] [lindex [rules m2_big_s0p6] 0]
} -result {{1 {Mn.f Metal2: FAIL, worst 0.590 um (limit 0.6 um), 1 violations, 2 shapes, 2 wide} {  Mn.f Metal2 at (10.395, 5.050): space 0.590 um over a run of 10.100 um beside a line wider than 10 um}} 0}

test rules_sg13g2-2.8 {TopMetal2 at 4.99 um beside a 5.1 um line over 51 um fails, at 5 um passes} -body {
    list [lrange [rules tm2_s4p99] 0 2] [lindex [rules tm2_s5] 0]
} -result {{1 {TM2.bR TopMetal2: FAIL, worst 4.990 um (limit 5 um), 1 violations, 2 shapes, 1 wide} {  TM2.bR TopMetal2 at (7.595, 26.500): space 4.990 um over a run of 51.000 um beside a line wider than 5 um}} 0}

test rules_sg13g2-2.9 {the worst of 0.19 and 0.21 um is reported, the narrow pair on the left} -body {
    lrange [rules m1_worst_left] 0 1
} -result {1 {M1.e Metal1: FAIL, worst 0.190 um (limit 0.22 um), 2 violations, 4 shapes, 2 wide}}

test rules_sg13g2-2.10 {the worst of 0.21 and 0.19 um is reported, the narrow pair on the right} -body {
    lrange [rules m1_worst_right] 0 2
} -result {1 {M1.e Metal1: FAIL, worst 0.190 um (limit 0.22 um), 2 violations, 4 shapes, 2 wide} {  M1.e Metal1 at (5.405, 1.550): space 0.190 um over a run of 1.100 um beside a line wider than 0.3 um}}

test rules_sg13g2-2.11 {a slot across one wide plate is a space} -body {
    lrange [rules m1_slot_0p2] 0 2
} -result {1 {M1.e Metal1: FAIL, worst 0.200 um (limit 0.22 um), 1 violations, 1 shapes, 2 wide} {  M1.e Metal1 at (1.125, 1.100): space 0.200 um over a run of 1.750 um beside a line wider than 0.3 um}}

test rules_sg13g2-2.12 {the space between two wide lines is judged too} -body {
    lrange [rules m1_both_wide_s0p21] 0 1
} -result {1 {M1.e Metal1: FAIL, worst 0.210 um (limit 0.22 um), 1 violations, 2 shapes, 2 wide}}

# INPUTS THAT CANNOT BE CHECKED
test rules_sg13g2-3.0 {a missing GDS fails} -body {
    rules none
} -result {2 {rules sg13g2: ERROR none.gds: no such file}}

test rules_sg13g2-3.1 {a garbled GDS fails} -body {
    rules garbled
} -result {2 {rules sg13g2: ERROR garbled.gds: not a readable layout: Stream has unknown format: garbled.gds in Layout.read}}

test rules_sg13g2-3.2 {a GDS without any checked layer fails} -body {
    rules no_layers
} -result {2 {rules sg13g2: ERROR no_layers.gds: cell no_layers holds none of the checked layers (Activ 1/0, Metal1 8/0, Metal2 10/0, Metal3 30/0, Metal4 50/0, Metal5 67/0, TopMetal2 134/0)}}

test rules_sg13g2-3.3 {a GDS with two top cells fails} -body {
    lindex [rules two_tops] 0
} -result 2

test rules_sg13g2-3.4 {a bent Metal1 shape fails, as it is not measured} -body {
    rules m1_bent
} -result {2 {rules sg13g2: ERROR M1.e Metal1: 1 Metal1 shapes are not rectilinear (first near (1.000, 0.500)), which this check does not measure}}

test rules_sg13g2-3.5 {a kit without the layer properties fails} -body {
    set status [catch {exec env PDK_ROOT=[file join $work nokit] $python $checker [file join $work m3_s0p24.gds] 2>@1} output]
    list $status [string match "rules sg13g2: ERROR cannot read the kit's layer properties */nokit/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp: *" $output]
} -result {1 1}

test rules_sg13g2-3.6 {a layer missing from the kit's layer properties fails} -body {
    set tech [file join $work partkit ihp-sg13g2 libs.tech klayout tech]
    file mkdir $tech
    set handle [open [file join $tech sg13g2.lyp] w]
    puts $handle {<?xml version="1.0" encoding="utf-8"?>
<layer-properties>
 <properties><name>Activ.drawing</name><source>1/0</source></properties>
</layer-properties>}
    close $handle
    set status [catch {exec env PDK_ROOT=[file join $work partkit] $python $checker [file join $work m3_s0p24.gds] 2>@1} output]
    list $status [string map [list $work WORK] [lindex [split $output \n] 0]]
} -result {1 {rules sg13g2: ERROR layer pSD.drawing is not in WORK/partkit/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp}}

test rules_sg13g2-4.0 {make rules-check refuses a kit other than ihp-sg13g2} -body {
    set status [catch {exec make --no-print-directory -C $root KIT=nokit rules-check 2>@1} output]
    list $status [lindex [split $output \n] 0]
} -result {1 {make: rules-check measures rules of ihp-sg13g2 only, not of KIT=nokit}}

file delete -force $work
cleanupTests
