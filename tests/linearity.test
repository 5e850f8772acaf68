package require tcltest 2.5
namespace import ::tcltest::*

# globals that the bodies leave are removed at the end, so no later file sees them
set ::linearity_test_globals [info globals]
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests cdac_env.tcl]
source [file join $root benches linearity.tcl]

namespace eval ::linearity_test {
    variable root $::root
    variable cases [file join $root tests cases]
    variable rundir [file join $root build tests linearity]
    variable p {512 246 113 65 37 21 13 7 4 2 2 1}
}

proc ::linearity_test::read_case {name} {
    variable cases
    set file [open [file join $cases $name]]
    set text [read $file]
    close $file
    return $text
}

proc ::linearity_test::command {name netlist {output ""} {corner tt}} {
    variable rundir
    ::cdac_env::command linearity [file join $rundir $name] $netlist $output $corner
}

proc ::linearity_test::figure {text name} {
    if {![regexp -line "^$name = (\\S+)\$" $text -> value]} {
        error "no $name in: $text"
    }
    return $value
}

# HAND CASES THROUGH THE OUTPUT READER
# W(2) = 247 with every other weight as designed: codes 511 and 512 are each
# 2 LSB wide against an endpoint LSB of 1024/1022, so DNL = 2 x 1022/1024 - 1.
test linearity-w2-247 {W(2) = 247 read from the ngspice output gives +0.996 LSB DNL at codes 511 and 512} {
    lassign [::linearity::figures [::linearity_test::read_case linearity_w2_247.txt] $::linearity_test::p] \
        figures result
    set dnl [dict get $result exact dnl]
    list [format %.5f [lindex $dnl 510]] [format %.5f [lindex $dnl 511]] \
        [format %.5f [dict get $figures dnl_exact_lsb]] [format %.5f [expr {2 * 1022 / 1024.0 - 1}]] \
        [dict get $figures dnl_met]
} {0.99609 0.99609 0.99609 0.99609 0}

test linearity-weights-gain {the stored output gives W(k) in the design ratio, summing to 1023, and its gain} {
    set weights [::linearity::weights [::linearity::states [::linearity_test::read_case linearity_w2_247.txt]]]
    list [format %.6f [tcl::mathop::+ {*}[dict get $weights W]]] [format %.6f [lindex [dict get $weights W] 1]] \
        [format %.6f [dict get $weights gain]] [format %.6f [dict get $weights parasitic_pct]]
} [list 1023.000000 [format %.6f [expr {247 * 1023 / 1024.0}]] [format %.6f [expr {0.98 * 1024 / 1023.0}]] \
    [format %.6f [expr {100 * (1023 / (0.98 * 1024) - 1)}]]]

test linearity-command-w2-247 {the command prints the figures of the stored output} -body {
    lassign [::linearity_test::command w2_247 [file join $::linearity_test::cases capsum_small.spice] \
        [file join $::linearity_test::cases linearity_w2_247.txt]] status text
    list $status [format %.5f [::linearity_test::figure $text dnl_exact_lsb]] [::linearity_test::figure $text dnl_met]
} -result {0 0.99609 0}

foreach {name case message} {
    missing-state linearity_missing_state.txt {state7 missing from the ngspice output}
    garbled linearity_garbled.txt {garbled line for state5: 'state5 = 3.55101Note: Simulation interrupted'}
    nan linearity_nan.txt {state10 is not a finite number: 'nan'}
} {
    test linearity-command-$name "the command fails on $case" -body {
        lassign [::linearity_test::command $name [file join $::linearity_test::cases capsum_small.spice] \
            [file join $::linearity_test::cases $case]] status text
        list $status [string match "*linearity: $message*" $text] [regexp -line {^dnl_lsb = } $text]
    } -result {1 1 0}
}

test linearity-command-no-netlist {the command fails without its netlist} -body {
    lassign [::linearity_test::command no_netlist [file join $::linearity_test::cases no_such_netlist.spice] \
        [file join $::linearity_test::cases linearity_w2_247.txt]] status text
    list $status [string match "*SIGNOFF_NETLIST names no readable file*" $text]
} -result {1 1}

test linearity-command-ngspice-error {an ngspice error line fails the command} -body {
    set folder [file join $::linearity_test::rundir error_case]
    file mkdir $folder
    set file [open [file join $folder output.txt] w]
    puts $file "[::linearity_test::read_case linearity_w2_247.txt]\nError: no such vector top"
    close $file
    lassign [::linearity_test::command ngspice_error [file join $::linearity_test::cases capsum_small.spice] \
        [file join $folder output.txt]] status text
    list $status [string match "*Error: no such vector top*" $text]
} -result {1 1}

# CAPACITANCE SUMS
# At tt a 4 x 4 um unit is 2 fF/um2 x (4 + 0.15)^2 = 34.445 fF and the
# 5 x 3 um unit 2 x 5.15 x 3.15 = 32.445 fF. Group 1 holds two units, group 3
# one unit and 1 fF, group 4 the 5 x 3 unit, and Cp is 10 fF to vss and 1 fF
# to vrefp: C(array) = 13 x 34.445 + 32.445 + 1 = 481.23 fF.
proc ::linearity_test::sums {{netlist capsum_small.spice} {corner tt}} {
    variable rundir
    variable cases
    file mkdir $rundir
    set header [::cdac_env::header [file join $rundir header_$corner.spice] $corner]
    ::cdacbench::capsum [file join $cases $netlist] cdac [::cdacbench::mim_formula $header]
}

test linearity-capsum-small {the sums of the small netlist match the hand values} {
    set sums [::linearity_test::sums]
    set u 34.445e-15
    set hand [list [expr {2 * $u}] $u [expr {$u + 1e-15}] 32.445e-15 {*}[lrepeat 8 $u]]
    set wrong {}
    foreach k {1 2 3 4 5 6 7 8 9 10 11 12} expected $hand {
        set value [dict get $sums groups $k]
        if {abs($value / $expected - 1) > 1e-9} {
            lappend wrong "group $k $value != $expected"
        }
    }
    foreach {key expected} [list termination $u parasitic 11e-15] {
        if {abs([dict get $sums $key] / $expected - 1) > 1e-9} {
            lappend wrong "$key [dict get $sums $key] != $expected"
        }
    }
    list $wrong [dict get $sums units 1] [lsort [dict get $sums slices 1]]
} {{} 2.0 {b1_1 b1_2}}

test linearity-capsum-summed {weights and parasitic of the small netlist} {
    set summed [::linearity::summed [::linearity_test::sums]]
    list [format %.6f [lindex [dict get $summed W] 0]] [format %.6f [dict get $summed parasitic_pct]]
} [list [format %.6f [expr {1024 * 68.89 / 481.23}]] [format %.6f [expr {100 * 11 / 481.23}]]]

test linearity-capsum-switching-none {top couples only to static nets in the small netlist} {
    dict get [::linearity_test::sums] switching
} 0.0

# 0.3 fF to pg1 and 0.2 fF to en4 count, 0.7 fF to vdd and 1 fF to vrefp do not
test linearity-capsum-switching {coupling from top to a gate net and an enable is summed apart} {
    set sums [::linearity_test::sums capsum_switching.spice]
    list [format %.4g [expr {1e15 * [dict get $sums switching]}]] [format %.4g [expr {1e15 * [dict get $sums parasitic]}]]
} {0.5 12.2}

# The high-capacitance corner: 2.23 fF/um2 and 0.245 um of growth.
test linearity-capsum-corner {ss_cold takes the kit's high-capacitance MiM} {
    format %.4e [dict get [::linearity_test::sums capsum_small.spice ss_cold] termination]
} [format %.4e [expr {2.23e-15 * 4.245 * 4.245}]]

test linearity-capsum-termination-on-vcm {a termination tied to vcm counts everything between top and vcm} {
    set folder [file join $::linearity_test::rundir on_vcm]
    file mkdir $folder
    set file [open [file join $folder on_vcm.spice] w]
    puts $file [string map {"XCT top bt" "XCT top vcm" "Cw4 b5 vss 3f" "Cw4 vcm top 0.5f"} \
        [::linearity_test::read_case capsum_small.spice]]
    close $file
    set sums [::cdacbench::capsum [file join $folder on_vcm.spice] cdac \
        [::cdacbench::mim_formula [::cdac_env::header [file join $folder header.spice] tt]]]
    list [format %.4e [dict get $sums termination]] [format %.4e [dict get $sums parasitic]] \
        [dict get $sums slices bt]
} [list [format %.4e 34.945e-15] [format %.4e 11e-15] vcm]

test linearity-capsum-coupling {bottom-plate coupling to other slices, the termination and vcm} {
    set folder [file join $::linearity_test::rundir coupling]
    file mkdir $folder
    set file [open [file join $folder coupling.spice] w]
    puts $file [string map {"Cw4 b5 vss 3f" "Cw4 b5 b6 3f\nCw5 b7 vcm 2f\nCw6 b7 bt 1f\nCw7 b8 vrefp 4f"} \
        [::linearity_test::read_case capsum_small.spice]]
    close $file
    set sums [::cdacbench::capsum [file join $folder coupling.spice] cdac \
        [::cdacbench::mim_formula [::cdac_env::header [file join $folder header.spice] tt]]]
    lmap k {5 6 7 8 9} {format %.3g [dict get $sums coupling $k]}
} {3e-15 3e-15 3e-15 0 0}

test linearity-capsum-two-slices {a net with two slice names fails} -body {
    set folder [file join $::linearity_test::rundir joined]
    file mkdir $folder
    set file [open [file join $folder joined.spice] w]
    puts $file [string map {"Cw4 b5 vss 3f" "Rshort b5 b6 0.1"} [::linearity_test::read_case capsum_small.spice]]
    close $file
    ::cdacbench::capsum [file join $folder joined.spice] cdac \
        [::cdacbench::mim_formula [::cdac_env::header [file join $folder header.spice] tt]]
} -returnCodes error -match glob -result {one net carries the slice names of * and *}

test linearity-capsum-device-on-top {a transistor on the top plate fails} -body {
    set folder [file join $::linearity_test::rundir device]
    file mkdir $folder
    set file [open [file join $folder device.spice] w]
    puts $file [string map {"XM1 b6 en6 vcm" "XM1 top en6 vcm"} [::linearity_test::read_case capsum_small.spice]]
    close $file
    ::cdacbench::capsum [file join $folder device.spice] cdac \
        [::cdacbench::mim_formula [::cdac_env::header [file join $folder header.spice] tt]]
} -returnCodes error -result {xm1 (sky130_fd_pr__nfet_01v8_lvt) is on the top plate, and only capacitance on it can be summed}

test linearity-capsum-no-cell {a netlist without cdac fails} -body {
    ::cdacbench::capsum [file join $::linearity_test::root cells sky130A cdac_unit.spice] cdac {}
} -returnCodes error -match glob -result {*defines no subcircuit cdac}

test linearity-capsum-group-missing {a group without capacitance fails} -body {
    set folder [file join $::linearity_test::rundir missing]
    file mkdir $folder
    set file [open [file join $folder missing.spice] w]
    puts $file [string map {"XC7 top b7" "XC7 vss b7"} [::linearity_test::read_case capsum_small.spice]]
    close $file
    ::cdacbench::capsum [file join $folder missing.spice] cdac \
        [::cdacbench::mim_formula [::cdac_env::header [file join $folder header.spice] tt]]
} -returnCodes error -result {no capacitance between top and the slice nets of group 7}

# METHOD GAP
# Two items differ, one by just past 0.1 % and one by 0.05 %, in both orders
# and with the simulated value above and below the sum. The weights are
# compared relative to themselves, the parasitic as the difference of the
# two percentages.
proc ::linearity_test::gap {weight parasitic} {
    set W {512 246 113 65 37 21 13 7 4 2 2 1}
    set summed [dict create W $W parasitic_pct 2.0]
    set simulated [dict create W [lreplace $W 2 2 [expr {113 * $weight}]] parasitic_pct [expr {2.0 + $parasitic}]]
    lassign [::linearity::gap $simulated $summed] worst where
    list [format %.4f $worst] $where
}

test linearity-gap-orders {the worst gap is found whichever item holds it, on either side} {
    list [::linearity_test::gap 1.001001 0.0005] [::linearity_test::gap 1.0005 0.1001] \
        [::linearity_test::gap 0.998999 -0.0005] [::linearity_test::gap 0.9995 -0.1001]
} {{0.1001 w3} {0.1001 cp} {0.1001 w3} {0.1001 cp}}

test linearity-gap-parasitic-points {a parasitic 0.19 % off itself but 0.005 points off is within} {
    ::linearity_test::gap 1.0 [expr {2.0 * 0.0019}]
} {0.0038 cp}

# STAND-IN
# The stand-in holds 600 fF to vss and 3 fF to vrefp on top, so Cp is
# 603 fF against 1024 x 34.445 + 2.5 fF of array.
test linearity-standin {the stand-in at tt: both methods agree and Cp is the one placed} -body {
    lassign [::linearity_test::command standin [file join $::linearity_test::cases cdac_standin.spice]] status text
    list $status [expr {[::linearity_test::figure $text method_gap_pct] < 1e-3}] \
        [format %.4f [::linearity_test::figure $text top_parasitic_pct]] \
        [format %.4f [expr {100 * 603 / (1024 * 34.445 + 2.5)}]] [::linearity_test::figure $text dnl_met]
} -result [list 0 1 1.7095 1.7095 1]

foreach name [info globals] {
    if {$name ni $::linearity_test_globals && $name ne "linearity_test_globals"} {
        unset ::$name
    }
}
unset ::linearity_test_globals
file delete -force $::linearity_test::rundir
cleanupTests
