package require tcltest 2.5
namespace import ::tcltest::*

# globals that the bodies leave are removed at the end, so no later file sees them
set ::bbm_charge_test_globals [info globals]
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests cdac_env.tcl]
source [file join $root benches bbm_charge.tcl]

namespace eval ::bbm_charge_test {
    variable root $::root
    variable cases [file join $root tests cases]
    variable rundir [file join $root build tests bbm_charge]
    variable unit 34.445e-15    ;# 4 x 4 um MiM at tt
}

proc ::bbm_charge_test::command {name netlist {output ""} {corner tt}} {
    variable rundir
    ::cdac_env::command bbm_charge [file join $rundir $name] $netlist $output $corner
}

proc ::bbm_charge_test::figure {text name} {
    if {![regexp -line "^$name = (\\S+)\$" $text -> value]} {
        error "no $name in: $text"
    }
    return $value
}

# Every charge 0 except the ones given, groups of one unit each.
proc ::bbm_charge_test::charges {args} {
    set charges [dict create]
    foreach name [::bbm_charge::names] {
        dict set charges $name 0.0
    }
    dict merge $charges $args
}

proc ::bbm_charge_test::groups {} {
    variable unit
    set groups [dict create]
    for {set k 1} {$k <= 12} {incr k} {
        dict set groups $k $unit
    }
    return $groups
}

proc ::bbm_charge_test::coupling {{value 0.0}} {
    set coupling [dict create]
    for {set k 1} {$k <= 12} {incr k} {
        dict set coupling $k $value
    }
    return $coupling
}

# JUDGED CHARGE
# A move away from vcm is judged by the vcm source, a move back by the
# reference it leaves. The vcm charge of a move back is the group's own.
test bbm-judged-sources {the vcm charge of a move back and the reference charge of a move away are not judged} {
    set figures [::bbm_charge::figures [::bbm_charge_test::charges q_vcm_5_from_vrefp -3.1e-14 \
        q_reference_5_to_vrefn -3.1e-14 q_vcm_5_to_vrefp 1e-16] [::bbm_charge_test::groups] [::bbm_charge_test::coupling] 1.8]
    lassign [dict get $figures 5] share move
    list [format %.4f $share] $move
} [list [format %.4f [expr {100 * 1e-16 / (34.445e-15 * 0.9)}]] to_vrefp]

test bbm-worst-orders {the worst move is found whichever holds it, and either sign} {
    set result {}
    foreach {first second} {2e-16 -1e-16 1e-16 -2e-16 -2e-16 1e-16} {
        set figures [::bbm_charge::figures [::bbm_charge_test::charges q_vcm_9_to_vrefp $first \
            q_reference_9_from_vrefn $second] [::bbm_charge_test::groups] [::bbm_charge_test::coupling] 1.8]
        lappend result [lindex [dict get $figures 9] 1]
    }
    set result
} {to_vrefp from_vrefn to_vrefp}

# A group whose bottom plates hold 10 fF to slices at vcm pushes 9 fC into
# vcm when it moves by 0.9 V: the vcm source takes it in on a move to vrefp
# and gives it out on a move to vrefn. Only the 1 and 1.5 fC beyond it are judged.
test bbm-coupling {the bottom-plate coupling to held slices is added back before a move is judged} {
    set figures [::bbm_charge::figures [::bbm_charge_test::charges q_vcm_4_to_vrefp -8e-15 \
        q_vcm_4_to_vrefn 1.05e-14] [::bbm_charge_test::groups] [::bbm_charge_test::coupling 1e-14] 1.8]
    lassign [dict get $figures 4] share move
    list [format %.4f $share] $move
} [list [format %.4f [expr {100 * 1.5e-15 / (34.445e-15 * 0.9)}]] to_vrefn]

test bbm-no-capacitance {a group without capacitance fails} -body {
    ::bbm_charge::figures [::bbm_charge_test::charges] [dict replace [::bbm_charge_test::groups] 3 0.0] [::bbm_charge_test::coupling] 1.8
} -returnCodes error -result {group 3 has no capacitance}

# COMMAND ON STORED OUTPUTS
# In bbm_charge_flat.txt every judged charge is 1 fC (away) or 3 fC (back).
# The small netlist's smallest group is group 4, one 5 x 3 um unit of
# 32.445 fF, so the worst is 3 fC / (32.445 fF x 0.9 V).
test bbm-command-flat {the command judges the stored output against the netlist's groups} -body {
    lassign [::bbm_charge_test::command flat [file join $::bbm_charge_test::cases capsum_small.spice] \
        [file join $::bbm_charge_test::cases bbm_charge_flat.txt]] status text
    list $status [format %.4f [::bbm_charge_test::figure $text bbm_charge_pct]] \
        [format %.4f [::bbm_charge_test::figure $text bbm_g12_pct]]
} -result [list 0 [format %.4f [expr {100 * 3e-15 / (32.445e-15 * 0.9)}]] \
    [format %.4f [expr {100 * 3e-15 / (34.445e-15 * 0.9)}]]]

foreach {name case message} {
    missing bbm_charge_missing.txt {q_vcm_7_to_vrefn missing from the ngspice output}
    garbled bbm_charge_garbled.txt {garbled line for q_reference_3_from_vrefp}
} {
    test bbm-command-$name "the command fails on $case" -body {
        lassign [::bbm_charge_test::command $name [file join $::bbm_charge_test::cases capsum_small.spice] \
            [file join $::bbm_charge_test::cases $case]] status text
        list $status [string match "*bbm_charge: $message*" $text] [regexp -line {^bbm_charge_pct = } $text]
    } -result {1 1 0}
}

test bbm-command-no-netlist {the command fails without its netlist} -body {
    lassign [::bbm_charge_test::command no_netlist [file join $::bbm_charge_test::cases no_such_netlist.spice] \
        [file join $::bbm_charge_test::cases bbm_charge_flat.txt]] status text
    list $status [string match "*SIGNOFF_NETLIST names no readable file*" $text]
} -result {1 1}

# STAND-IN AGAINST THE HAND CALCULATION
# Group 1 moving to vrefp at tt must lie between the vcm-side overlap alone,
# 6.51 fF x 1.8 V a slice, and that plus the slice side up to 0.3 vdd,
# 6.51 fF x 2.34 V, against 64 x 34.445 fF x 0.9 V a slice.
test bbm-standin-hand {the stand-in's group 1 reads within the hand bounds at tt} -body {
    lassign [::bbm_charge_test::command standin [file join $::bbm_charge_test::cases cdac_standin.spice]] status text
    set file [open [file join $::bbm_charge_test::rundir standin bbm_charge.log]]
    set log [read $file]
    close $file
    set charge [dict get [::cdacbench::printed $log q_vcm_1_to_vrefp] q_vcm_1_to_vrefp]
    set slice [expr {64 * 34.445e-15 * 0.9}]
    set share [expr {100 * $charge / 8 / $slice}]
    list $status [expr {$share >= 100 * 6.51e-15 * 1.8 / $slice}] [expr {$share <= 100 * 6.51e-15 * 2.34 / $slice}] \
        [expr {[::bbm_charge_test::figure $text bbm_charge_pct] < 1}]
} -result {0 1 1 1}

foreach name [info globals] {
    if {$name ni $::bbm_charge_test_globals && $name ne "bbm_charge_test_globals"} {
        unset ::$name
    }
}
unset ::bbm_charge_test_globals
cleanupTests
