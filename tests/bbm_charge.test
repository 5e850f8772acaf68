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
    variable lsb [expr {34.445e-15 * 0.9}]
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

# Every charge 0 except the ones given.
proc ::bbm_charge_test::charges {args} {
    set charges [dict create]
    foreach name [::bbm_charge::names] {
        dict set charges $name 0.0
    }
    dict merge $charges $args
}

# Sums of an array of one-unit groups with one slice net each, changed by
# the pairs given, such as {nets 1} 8.
proc ::bbm_charge_test::sums {args} {
    variable unit
    set sums [dict create unit $unit]
    for {set k 1} {$k <= 12} {incr k} {
        dict set sums groups $k $unit
        dict set sums nets $k 1
        dict set sums coupling $k 0.0
    }
    foreach {path value} $args {
        dict set sums {*}$path $value
    }
    return $sums
}

proc ::bbm_charge_test::figure_of {figures k} {
    lassign [dict get $figures $k] share move
    list [format %.4f $share] $move
}

# SWITCHES AND UNIT
# The small netlist's group 1 has two slice nets, one behind a subcircuit
# and a wire resistor. Its unit is the mean of 12 units of 4 x 4 um and one
# of 5 x 3 um.
test bbm-capsum-nets-unit {the sums count the slice nets of each group and the mean unit} -body {
    file mkdir $::bbm_charge_test::rundir
    set header [::cdac_env::header [file join $::bbm_charge_test::rundir header_tt.spice] tt]
    set sums [::cdacbench::capsum [file join $::bbm_charge_test::cases capsum_small.spice] cdac \
        [::cdacbench::mim_formula $header]]
    list [dict values [dict get $sums nets]] [format %.4e [dict get $sums unit]]
} -result [list {2 1 1 1 1 1 1 1 1 1 1 1} [format %.4e [expr {(12 * 34.445e-15 + 32.445e-15) / 13}]]]

# JUDGED CHARGE
# A move away from vcm is judged by the vcm source, a move back by the
# reference it leaves. The vcm charge of a move back is the group's own.
test bbm-judged-sources {the vcm charge of a move back and the reference charge of a move away are not judged} {
    set figures [::bbm_charge::figures [::bbm_charge_test::charges q_vcm_5_from_vrefp -3.1e-14 \
        q_reference_5_to_vrefn -3.1e-14 q_vcm_5_to_vrefp 1e-16] [::bbm_charge_test::sums] 1.8]
    ::bbm_charge_test::figure_of $figures 5
} [list [format %.4f [expr {1e-16 / $::bbm_charge_test::lsb}]] to_vrefp]

# Group 1 with eight switches and group 12 with one carry 15 fC a switch, so
# both read 15 fC / (34.445 fF x 0.9 V) = 0.4839 Q_LSB.
test bbm-per-switch {the charge is counted in Q_LSB a switch of the group} {
    set figures [::bbm_charge::figures [::bbm_charge_test::charges q_vcm_1_to_vrefp 1.2e-13 \
        q_reference_12_from_vrefn -1.5e-14] [::bbm_charge_test::sums {nets 1} 8] 1.8]
    list [::bbm_charge_test::figure_of $figures 1] [::bbm_charge_test::figure_of $figures 12]
} {{0.4839 to_vrefp} {0.4839 from_vrefn}}

# Q_LSB follows the supply: 12 fC against 34.445 fF x 0.81 V at 1.62 V.
test bbm-per-switch-supply {Q_LSB is the unit moved by half the corner's supply} {
    set figures [::bbm_charge::figures [::bbm_charge_test::charges q_vcm_7_to_vrefn 1.2e-14] \
        [::bbm_charge_test::sums] 1.62]
    ::bbm_charge_test::figure_of $figures 7
} [list [format %.4f [expr {1.2e-14 / (34.445e-15 * 0.81)}]] to_vrefn]

# The quiet window leaves 74 fC on vcm, 5 fC on vrefp and -3 fC on vrefn.
# Group 3 reads 84 - 74 = 10 fC moving to vrefp, -3 - 5 = -8 fC leaving
# vrefp and 74 fC, nothing beyond the window, moving to vrefn.
test bbm-baseline {the quiet window of each source is subtracted from every move} {
    set charges [::bbm_charge_test::charges q_base_vcm 7.4e-14 q_base_vrefp 5e-15 q_base_vrefn -3e-15 \
        q_vcm_3_to_vrefp 8.4e-14 q_reference_3_from_vrefp -3e-15 q_vcm_3_to_vrefn 7.4e-14 \
        q_reference_3_from_vrefn -3e-15]
    set moved [::bbm_charge::moved $charges]
    list [lmap name {q_vcm_3_to_vrefp q_reference_3_from_vrefp q_vcm_3_to_vrefn q_reference_3_from_vrefn} {
        format %.3g [expr {[dict get $moved $name] * 1e15}]
    }] [::bbm_charge_test::figure_of [::bbm_charge::figures $charges [::bbm_charge_test::sums] 1.8] 3]
} [list {10 -8 0 0} [list [format %.4f [expr {1e-14 / $::bbm_charge_test::lsb}]] to_vrefp]]

# WORST
# Just past 2 Q_LSB and just under it, in both orders, between two moves of
# one group and between two groups of unequal size, with either sign.
test bbm-worst-moves {the worst move of a group is found whichever holds it} {
    set past [expr {2.01 * $::bbm_charge_test::lsb}]
    set under [expr {1.99 * $::bbm_charge_test::lsb}]
    set result {}
    foreach {first second} [list $past [expr {-$under}] $under [expr {-$past}]] {
        set figures [::bbm_charge::figures [::bbm_charge_test::charges q_vcm_9_to_vrefp $first \
            q_reference_9_from_vrefn $second] [::bbm_charge_test::sums] 1.8]
        lappend result [::bbm_charge_test::figure_of $figures 9]
    }
    set result
} {{2.0100 to_vrefp} {2.0100 from_vrefn}}

test bbm-worst-groups {the worst group is found whichever holds it} {
    set past [expr {2.01 * $::bbm_charge_test::lsb}]
    set under [expr {1.99 * $::bbm_charge_test::lsb}]
    set result {}
    foreach {first second} [list [expr {8 * $past}] $under [expr {8 * $under}] $past] {
        set figures [::bbm_charge::figures [::bbm_charge_test::charges q_vcm_1_to_vrefn $first \
            q_reference_12_from_vrefp $second] [::bbm_charge_test::sums {nets 1} 8] 1.8]
        lassign [::bbm_charge::worst $figures] share k move
        lappend result [format %.4f $share] $k $move
    }
    set result
} {2.0100 1 to_vrefn 2.0100 12 from_vrefp}

# A group whose bottom plates hold 10 fF to slices at vcm pushes 9 fC into
# vcm when it moves by 0.9 V: the vcm source takes it in on a move to vrefp
# and gives it out on a move to vrefn. Only the 1 and 1.5 fC beyond it are judged.
test bbm-coupling {the bottom-plate coupling to held slices is added back before a move is judged} {
    set figures [::bbm_charge::figures [::bbm_charge_test::charges q_vcm_4_to_vrefp -8e-15 \
        q_vcm_4_to_vrefn 1.05e-14] [::bbm_charge_test::sums {coupling 4} 1e-14] 1.8]
    ::bbm_charge_test::figure_of $figures 4
} [list [format %.4f [expr {1.5e-15 / $::bbm_charge_test::lsb}]] to_vrefn]

test bbm-no-slice-net {a group without a slice net fails} -body {
    ::bbm_charge::figures [::bbm_charge_test::charges] [::bbm_charge_test::sums {nets 3} 0] 1.8
} -returnCodes error -result {group 3 has no slice net}

test bbm-no-unit {an array without a unit capacitance fails} -body {
    ::bbm_charge::figures [::bbm_charge_test::charges] [::bbm_charge_test::sums unit 0.0] 1.8
} -returnCodes error -result {the unit has no capacitance}

# OUT AND BACK
# Every group of 34.445 fF moves 31 fC out and back, less 9 fC of coupling
# on vcm and plus 74 fC of leakage on it. Group 2 returns only 10 fC from
# vrefn.
proc ::bbm_charge_test::round_trips {{short 0}} {
    set charges [dict create q_base_vcm 7.4e-14]
    for {set k 1} {$k <= 12} {incr k} {
        set back [expr {$short && $k == 2 ? 1e-14 : 3.1e-14}]
        dict set charges q_reference_${k}_to_vrefp 3.1e-14
        dict set charges q_vcm_${k}_from_vrefp [expr {7.4e-14 - 3.1e-14 + 9e-15}]
        dict set charges q_reference_${k}_to_vrefn -3.1e-14
        dict set charges q_vcm_${k}_from_vrefn [expr {7.4e-14 + $back - 9e-15}]
    }
    ::bbm_charge_test::charges {*}$charges
}

test bbm-returns {out and back agree once the coupling and the quiet window are taken out} {
    set returns [::bbm_charge::returns [::bbm_charge_test::round_trips] [::bbm_charge_test::sums {coupling 5} 1e-14] 1.8]
    lmap value [concat [dict get $returns 5 vrefp] [dict get $returns 5 vrefn]] {format %.3g [expr {$value * 1e15}]}
} {31 31 31 31}

test bbm-returns-short {a move that carries less than half the group's charge fails} -body {
    ::bbm_charge::returns [::bbm_charge_test::round_trips 1] [::bbm_charge_test::sums {coupling 2} 1e-14] 1.8
} -returnCodes error -result {group 2 moved 10 fC from vrefn, less than half of 31 fC}

# COMMAND ON STORED OUTPUTS
# The output is typed out as ngspice prints it. The quiet window holds 5, 2
# and -2 fC, every move carries 100 fC out and back, and beyond the window
# a move away leaves 1 fC and a move back 3 fC. The small netlist's unit is
# the mean of 12 units of 4 x 4 um and one of 5 x 3 um, and its group 1 has
# two slice nets, so group 1 reads 1.5 fC a switch and the others 3 fC.
proc ::bbm_charge_test::output {name {change {}}} {
    variable rundir
    set base {vcm 5e-15 vrefp 2e-15 vrefn -2e-15}
    set lines [list "" "Circuit: * cdac break-before-make charge, four moves a group (written by benches/bbm_charge.tcl)" \
        "" "No. of Data Rows : 1043"]
    dict for {source value} $base {
        lappend lines [format "q_base_%s = %.12e" $source $value]
    }
    for {set k 1} {$k <= 12} {incr k} {
        foreach move {to_vrefp from_vrefp to_vrefn from_vrefn} vcm {1e-15 -1e-13 1e-15 1e-13} \
                reference {1e-13 3e-15 -1e-13 3e-15} source {vrefp vrefp vrefn vrefn} {
            lappend lines [format "q_vcm_%d_%s = %.12e" $k $move [expr {$vcm + 5e-15}]] \
                [format "q_reference_%d_%s = %.12e" $k $move [expr {$reference + [dict get $base $source]}]]
        }
    }
    lappend lines "Note: Simulation executed from .control section "
    set text [string map $change [join $lines \n]]
    file mkdir $rundir
    set path [file join $rundir $name.txt]
    set file [open $path w]
    puts $file $text
    close $file
    return $path
}

test bbm-command-stored {the command judges the stored output against the netlist's groups} -body {
    lassign [::bbm_charge_test::command stored [file join $::bbm_charge_test::cases capsum_small.spice] \
        [::bbm_charge_test::output stored]] status text
    set unit [expr {(12 * 34.445e-15 + 32.445e-15) / 13}]
    list $status [::bbm_charge_test::figure $text bbm_charge_lsb] [::bbm_charge_test::figure $text bbm_charge_g1_lsb] \
        [::bbm_charge_test::figure $text bbm_g4_vrefn_back_ratio] [::bbm_charge_test::figure $text bbm_base_vcm_fc]
} -result [list 0 [format %.6g [expr {3e-15 / ((12 * 34.445e-15 + 32.445e-15) / 13 * 0.9)}]] \
    [format %.6g [expr {1.5e-15 / ((12 * 34.445e-15 + 32.445e-15) / 13 * 0.9)}]] 1 5]

foreach {name change message} {
    missing_move {"q_vcm_7_to_vrefn = 6.000000000000e-15" ""} {q_vcm_7_to_vrefn missing from the ngspice output}
    missing_base {"q_base_vrefn = -2.000000000000e-15" ""} {q_base_vrefn missing from the ngspice output}
    garbled {"q_reference_3_from_vrefp = 5.000000000000e-15" "q_reference_3_from_vrefp = 5.0000Warning: singular matrix"}
        {garbled line for q_reference_3_from_vrefp}
    not_a_number {"q_base_vcm = 5.000000000000e-15" "q_base_vcm = nan"} {q_base_vcm is not a finite number: 'nan'}
} {
    test bbm-command-$name "the command fails on an output with $name" -body {
        set path [::bbm_charge_test::output $name $change]
        lassign [::bbm_charge_test::command $name [file join $::bbm_charge_test::cases capsum_small.spice] $path] status text
        list $status [string match "*bbm_charge: $message*" $text] [regexp -line {^bbm_charge_lsb = } $text]
    } -result {1 1 0}
}

test bbm-command-no-netlist {the command fails without its netlist} -body {
    lassign [::bbm_charge_test::command no_netlist [file join $::bbm_charge_test::cases no_such_netlist.spice] \
        [::bbm_charge_test::output no_netlist]] status text
    list $status [string match "*SIGNOFF_NETLIST names no readable file*" $text]
} -result {1 1}

# STAND-IN AGAINST THE HAND CALCULATION
# Group 1 moving to vrefp at tt must lie between the vcm-side overlap alone,
# 6.51 fF x 1.8 V a switch, and that plus the slice side up to 0.3 vdd,
# 6.51 fF x 2.34 V, in Q_LSB. Every excursion completes within 1 %.
test bbm-standin-hand {the stand-in's group 1 reads within the hand bounds at tt} -body {
    lassign [::bbm_charge_test::command standin [file join $::bbm_charge_test::cases cdac_standin.spice]] status text
    set file [open [file join $::bbm_charge_test::rundir standin bbm_charge.log]]
    set log [read $file]
    close $file
    set charges [::cdacbench::printed $log {q_vcm_1_to_vrefp q_base_vcm}]
    set share [expr {([dict get $charges q_vcm_1_to_vrefp] - [dict get $charges q_base_vcm]) / 8 / $::bbm_charge_test::lsb}]
    set ratios [regexp -all -inline -line {^bbm_g\d+_vref[pn]_back_ratio = (\S+)$} $text]
    set off [lmap {line value} $ratios {expr {abs($value - 1) < 0.01 ? [continue] : $line}}]
    list $status [expr {$share >= 6.51e-15 * 1.8 / $::bbm_charge_test::lsb}] \
        [expr {$share <= 6.51e-15 * 2.34 / $::bbm_charge_test::lsb}] \
        [expr {[::bbm_charge_test::figure $text bbm_charge_lsb] < 1}] [expr {[llength $ratios] / 2}] $off
} -result {0 1 1 1 24 {}}

foreach name [info globals] {
    if {$name ni $::bbm_charge_test_globals && $name ne "bbm_charge_test_globals"} {
        unset ::$name
    }
}
unset ::bbm_charge_test_globals
# The run folder is kept for a failed run only.
if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $::bbm_charge_test::rundir
}

cleanupTests
