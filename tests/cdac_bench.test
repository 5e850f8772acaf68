package require tcltest 2.5
namespace import ::tcltest::*

set ::cdac_bench_test_globals [info globals]
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests cdac_env.tcl]
source [file join $root benches linearity.tcl]

namespace eval ::cdac_bench_test {
    variable root $::root
    variable cases [file join $root tests cases]
    variable rundir [file join $root build tests cdac_bench]
    # one 4 x 4 um cap_cmim unit at 27 C: 1.5 fF/um2 x 16 um2 + 2 x 40 aF/um x 8 um
    variable unit 24.64e-15
}

proc ::cdac_bench_test::header {corner {kit ihp-sg13g2}} {
    variable rundir
    file mkdir $rundir
    ::cdac_env::header [file join $rundir header_${kit}_$corner.spice] $corner "" $kit
}

proc ::cdac_bench_test::read_case {name} {
    variable cases
    set file [open [file join $cases $name]]
    set text [read $file]
    close $file
    return $text
}

# The case with some text replaced, written to the run folder.
proc ::cdac_bench_test::variant {case name map} {
    variable rundir
    file mkdir $rundir
    set path [file join $rundir $name]
    set file [open $path w]
    puts -nonewline $file [string map $map [read_case $case]]
    close $file
    return $path
}

proc ::cdac_bench_test::close_to {value expected tolerance} {
    expr {abs($value / $expected - 1) <= $tolerance}
}

# CAP_CMIM UNIT AGAINST NGSPICE
# The unit is driven by a 1 MHz .ac source and its capacitance read from the
# imaginary part of its impedance, where the series 55 mohm does not reach.
# By hand, with cap_carea of 1.5, 1.65 (wcs) and 1.35 fF/um2 (bcs) and the
# model's TC1 = 3.6e-6 and TC2 = 2e-9 from 27 C:
#   tt       24.64 fF
#   ss_cold  27.04 fF x (1 - 67 TC1 + 67^2 TC2) = 27.0337 fF
#   ff_hot   22.24 fF x (1 + 98 TC1 + 98^2 TC2) = 22.2483 fF
proc ::cdac_bench_test::simulated {corner} {
    variable rundir
    set folder [file join $rundir ngspice_$corner]
    file delete -force $folder
    set settings [::cdac_env::prepare $folder $corner [file join $::cdac_bench_test::cases capsum_ihp.spice] "" ihp-sg13g2]
    set deck [join [list "* one cap_cmim unit at $corner" ".include [dict get $settings SIGNOFF_HEADER]" \
        "v1 p 0 dc 0 ac 1" "xc1 p 0 cap_cmim w=4u l=4u" ".control" "ac lin 1 1meg 1meg" \
        "let c = real(-1/(2*pi*frequency*imag(v(p)/(-i(v1)))))" {echo "unit_c = $&c"} ".endc" ".end"] \n]
    set saved [expr {[info exists ::env(SPICE_USERINIT_DIR)] ? [list $::env(SPICE_USERINIT_DIR)] : {}}]
    set ::env(SPICE_USERINIT_DIR) [dict get $settings SPICE_USERINIT_DIR]
    try {
        set text [::cdacbench::simulate [file join $folder unit] unit $deck]
    } finally {
        if {[llength $saved]} {
            set ::env(SPICE_USERINIT_DIR) [lindex $saved 0]
        } else {
            unset ::env(SPICE_USERINIT_DIR)
        }
    }
    dict get [::cdacbench::printed $text unit_c] unit_c
}

foreach {corner hand} [list tt 24.64e-15 \
        ss_cold [expr {27.04e-15 * (1 - 67 * 3.6e-6 + 67 * 67 * 2e-9)}] \
        ff_hot [expr {22.24e-15 * (1 + 98 * 3.6e-6 + 98 * 98 * 2e-9)}]] {
    test cdac_bench-unit-$corner "a 4 x 4 um cap_cmim at $corner: formula against ngspice and the hand value" -body {
        set formula [::cdacbench::mim_formula [::cdac_bench_test::header $corner]]
        set value [::cdacbench::mim_value $formula {w 4e-6 l 4e-6}]
        set simulated [::cdac_bench_test::simulated $corner]
        list [dict get $formula kit] [::cdac_bench_test::close_to $value $simulated 1e-3] \
            [::cdac_bench_test::close_to $value $hand 1e-9] [format %.4f [expr {1e15 * $value}]] \
            [format %.4f [expr {1e15 * $simulated}]]
    } -result [list ihp-sg13g2 1 1 [format %.4f [expr {1e15 * $hand}]] [format %.4f [expr {1e15 * $hand}]]]
}

test cdac_bench-unit-other-branch {the kit's .else branch, taken for an initial condition, reads the same unit} {
    set formula [::cdacbench::mim_formula [::cdac_bench_test::header tt]]
    format %.4e [::cdacbench::mim_value $formula {w 4e-6 l 4e-6 ic 0.5}]
} [format %.4e 24.64e-15]

# CAPACITANCE SUMS
# With u = 24.64 fF, group 1 holds two units, group 2 one instance of m=2,
# group 3 a unit and 1 fF, group 4 the 5 x 3 um unit of 1.5 x 15 + 0.04 x 16
# = 23.14 fF, and Cp is 10 fF to vss and 1 fF to vrefp. The array is
# 13 u + 23.14 + 1 = 344.46 fF of groups and u of termination.
test cdac_bench-capsum-ihp {the sums of the small ihp-sg13g2 netlist match the hand values} {
    set u $::cdac_bench_test::unit
    set sums [::cdacbench::capsum [file join $::cdac_bench_test::cases capsum_ihp.spice] cdac \
        [::cdacbench::mim_formula [::cdac_bench_test::header tt]]]
    set hand [list [expr {2 * $u}] [expr {2 * $u}] [expr {$u + 1e-15}] 23.14e-15 {*}[lrepeat 8 $u]]
    set wrong {}
    foreach k {1 2 3 4 5 6 7 8 9 10 11 12} expected $hand {
        if {![::cdac_bench_test::close_to [dict get $sums groups $k] $expected 1e-9]} {
            lappend wrong "group $k [dict get $sums groups $k] != $expected"
        }
    }
    foreach {key expected} [list termination $u parasitic 11e-15 unit [expr {(13 * $u + 23.14e-15) / 14}]] {
        if {![::cdac_bench_test::close_to [dict get $sums $key] $expected 1e-9]} {
            lappend wrong "$key [dict get $sums $key] != $expected"
        }
    }
    list $wrong [dict get $sums units 1] [dict get $sums units 2] [dict get $sums switching]
} {{} 2.0 2.0 0.0}

test cdac_bench-command-ihp {the linearity command takes the kit from PDK and sums the ihp-sg13g2 netlist} -body {
    lassign [::cdac_env::command linearity [file join $::cdac_bench_test::rundir command_ihp] \
        [file join $::cdac_bench_test::cases capsum_ihp.spice] \
        [file join $::cdac_bench_test::cases linearity_w2_247.txt] tt ihp-sg13g2] status text
    if {![regexp -line {^top_parasitic_sum_pct = (\S+)$} $text -> percent]} {
        error "no top_parasitic_sum_pct in: $text"
    }
    list $status [format %.5f $percent]
} -result [list 0 [format %.5f [expr {100 * 11 / 369.1}]]]

test cdac_bench-command-wrong-kit {a sky130A netlist under PDK=ihp-sg13g2 fails on its first MiM} -body {
    lassign [::cdac_env::command linearity [file join $::cdac_bench_test::rundir command_wrong_kit] \
        [file join $::cdac_bench_test::cases capsum_small.spice] \
        [file join $::cdac_bench_test::cases linearity_w2_247.txt] tt ihp-sg13g2] status text
    list $status [string match "*instantiates sky130_fd_pr__cap_mim_m3_1, which * does not define and kit ihp-sg13g2 does not list*" $text]
} -result {1 1}

test cdac_bench-device-other-kit {a sky130A transistor in an ihp-sg13g2 netlist fails} -body {
    set netlist [::cdac_bench_test::variant capsum_ihp.spice other_device.spice {sg13_lv_nmos sky130_fd_pr__nfet_01v8}]
    ::cdacbench::capsum $netlist cdac [::cdacbench::mim_formula [::cdac_bench_test::header tt]]
} -returnCodes error -match glob -result {xm1 instantiates sky130_fd_pr__nfet_01v8, which * does not define and kit ihp-sg13g2 does not list}

test cdac_bench-device-on-top {an sg13_lv_pmos on the top plate is seen as a device} -body {
    set netlist [::cdac_bench_test::variant capsum_ihp.spice pmos_on_top.spice {"XM2 b7 en7" "XM2 top en7"}]
    ::cdacbench::capsum $netlist cdac [::cdacbench::mim_formula [::cdac_bench_test::header tt]]
} -returnCodes error -result {xm2 (sg13_lv_pmos) is on the top plate, and only capacitance on it can be summed}

# KIT
test cdac_bench-kit-tables {each kit's MiM and devices come from its table} {
    list [::cdacbench::kit_table sky130A] [::cdacbench::kit_table ihp-sg13g2]
} {{mim sky130_fd_pr__cap_mim_m3_1 devices {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8_lvt}} {mim cap_cmim devices {sg13_lv_nmos sg13_lv_pmos}}}

test cdac_bench-kit-detected {without a kit, the header's MiM decides it} {
    list [dict get [::cdacbench::mim_formula [::cdac_bench_test::header ff_hot sky130A]] kit] \
        [dict get [::cdacbench::mim_formula [::cdac_bench_test::header ff_hot]] kit]
} {sky130A ihp-sg13g2}

test cdac_bench-kit-given {PDK is the kit given to a command bench} -body {
    set saved [expr {[info exists ::env(PDK)] ? [list $::env(PDK)] : {}}]
    try {
        set ::env(PDK) ihp-sg13g2
        set given [::cdacbench::given_kit]
        unset ::env(PDK)
        list $given [::cdacbench::given_kit]
    } finally {
        if {[llength $saved]} {
            set ::env(PDK) [lindex $saved 0]
        }
    }
} -result {ihp-sg13g2 {}}

test cdac_bench-kit-given-other {a kit given that the header's models do not hold fails} -body {
    ::cdacbench::mim_formula [::cdac_bench_test::header tt] sky130A
} -returnCodes error -match glob -result {the models of * define no sky130_fd_pr__cap_mim_m3_1, the MiM of kit sky130A}

test cdac_bench-kit-unknown {a kit without a table fails} -body {
    ::cdacbench::mim_formula [::cdac_bench_test::header tt] nokit
} -returnCodes error -match glob -result {kit load: no table for kit 'nokit'*}

test cdac_bench-kit-none {a header that defines no kit MiM fails} -body {
    ::cdacbench::mim_formula [::cdac_bench_test::variant mim_branches.lib none.lib {cap_cmim cap_other}]
} -returnCodes error -match glob -result {the models of * define no kit MiM (*cap_cmim*sky130_fd_pr__cap_mim_m3_1*)}

test cdac_bench-kit-two {a header that defines the MiMs of two kits fails} -body {
    set path [file join $::cdac_bench_test::rundir two_kits.spice]
    set file [open $path w]
    puts $file ".include [::cdac_bench_test::header tt sky130A]\n.include [::cdac_bench_test::header tt]"
    close $file
    ::cdacbench::mim_formula $path
} -returnCodes error -match glob -result {the models of * define the MiMs of more than one kit: ihp-sg13g2 (cap_cmim), sky130A (sky130_fd_pr__cap_mim_m3_1)}

# CONDITIONAL BLOCKS
# The stand-in's unit is 24.64 fF at 27 C. ic picks the branch: the first
# for 1e10, the .elseif (scale 2) for 5, the inner .if (m 4) for -5 and the
# inner .else (scale 1.5 and m 2) for -0.5.
test cdac_bench-if-branches {each branch of the stand-in is taken by its condition} {
    set formula [::cdacbench::mim_formula [file join $::cdac_bench_test::cases mim_branches.lib]]
    lmap ic {1e10 5 -5 -0.5} {
        format %.4f [expr {[::cdacbench::mim_value $formula [list w 4e-6 l 4e-6 ic $ic]] / $::cdac_bench_test::unit}]
    }
} {1.0000 2.0000 4.0000 3.0000}

test cdac_bench-if-global {a top-level .if takes its other branch, with 3 fF/um2} {
    set formula [::cdacbench::mim_formula [::cdac_bench_test::variant mim_branches.lib corner2.lib {corner=1 corner=2}]]
    format %.4e [::cdacbench::mim_value $formula {w 4e-6 l 4e-6}]
} [format %.4e 48.64e-15]

foreach {name map message} {
    no-endif {".endif\n.endif\n.ends" ".endif\n.ends"} {*: .if without .endif in subcircuit cap_cmim}
    extra-endif {".endif\n.ends" ".endif\n.endif\n.ends"} {*: .endif without .if in subcircuit cap_cmim}
    top-no-endif {".param cap_carea=3e-15\n.endif" ".param cap_carea=3e-15"} {*mim_branches_top-no-endif.lib: .if without .endif}
    elseif-after-else {".else\n.if (ic<-1)" ".else\n.elseif (ic>-9)\n.if (ic<-1)"} {subcircuit cap_cmim: .elseif after .else}
    top-else-twice {".param cap_carea=3e-15" ".param cap_carea=3e-15\n.else"} {*: a second .else in one .if block}
    condition {"(corner == 1)" "(corner ==)"} {*: unreadable condition '(corner ==)': *}
    no-condition {".if (corner == 1)" ".if"} {*: .if or .elseif without a condition}
    body-condition {"(ic>0)" "(ic>>0)"} {subcircuit cap_cmim: unreadable condition '(ic>>0)': *}
    no-cj {"cj=cap_carea " ""} {C model cmim_core has no CJ (nor CAP), so its capacitance is not known}
    model-parameter {"tnom=27" "tnom=27 xyz=1"} {C model cmim_core has xyz, which is not read}
    element-parameter {"scale=2\n" "scale=2 dc=1\n"} {C element parameter dc=1 is not read}
    inductor {"r1 plus 1 r=55m" "l1 plus 1 1n"} {cap_cmim holds 'l1 plus 1 1n', which the formula does not read}
} {
    test cdac_bench-if-$name "the stand-in fails: $name" -body {
        set path [::cdac_bench_test::variant mim_branches.lib mim_branches_$name.lib $map]
        ::cdacbench::mim_value [::cdacbench::mim_formula $path] {w 4e-6 l 4e-6 ic 5}
    } -returnCodes error -match glob -result $message
}

# RUNS AT ONCE
# A stand-in ngspice on PATH: it notes its start and end in a file shared by
# the runs, sleeps between the two, and prints its deck's name. script is
# extra shell run before it ends.
proc ::cdac_bench_test::fake_ngspice {name {script ""}} {
    variable rundir
    set folder [file join $rundir $name]
    file delete -force $folder
    file mkdir [file join $folder bin]
    set path [file join $folder bin ngspice]
    set file [open $path w]
    puts $file "#!/bin/sh\necho \"start \$2\" >> '[file join $folder order]'\nsleep 0.3\necho \"end \$2\" >> '[file join $folder order]'\necho \"deck = \$2\"\n$script"
    close $file
    file attributes $path -permissions 0755
    return $folder
}

proc ::cdac_bench_test::with_path {bin body} {
    set saved $::env(PATH)
    set ::env(PATH) $bin
    try {
        uplevel 1 $body
    } finally {
        set ::env(PATH) $saved
    }
}

proc ::cdac_bench_test::order {folder} {
    set file [open [file join $folder order]]
    set text [read -nonewline $file]
    close $file
    lmap line [split $text \n] {lindex $line 0}
}

test cdac_bench-runs-at-once {every run starts before any ends, and the logs come back in deck order} -body {
    set folder [::cdac_bench_test::fake_ngspice at_once]
    ::cdac_bench_test::with_path [file join $folder bin]:$::env(PATH) {
        set texts [::cdacbench::simulate_all [file join $folder run] {c {* c} a {* a} b {* b}}]
    }
    list [lmap text $texts {string trim $text}] [::cdac_bench_test::order $folder] \
        [lsort [glob -tails -directory [file join $folder run] *]]
} -result {{{deck = c.sp} {deck = a.sp} {deck = b.sp}} {start start start end end end} {a.log a.sp b.log b.sp c.log c.sp}}

test cdac_bench-runs-one-fails {a run that exits 1 fails the call after every run has ended} -body {
    set folder [::cdac_bench_test::fake_ngspice one_fails {[ "$2" = "b.sp" ] && exit 1; exit 0}]
    ::cdac_bench_test::with_path [file join $folder bin]:$::env(PATH) {
        set status [catch {::cdacbench::simulate_all [file join $folder run] {a {* a} b {* b} c {* c}}} message]
    }
    list $status [string match "ngspice in * failed: *" $message] [::cdac_bench_test::order $folder]
} -result {1 1 {start start start end end end}}

test cdac_bench-runs-error-line {an error line in the log of a later run fails the call} -body {
    set folder [::cdac_bench_test::fake_ngspice error_line {[ "$2" = "c.sp" ] && echo "Error: no such vector top"; exit 0}]
    ::cdac_bench_test::with_path [file join $folder bin]:$::env(PATH) {
        set status [catch {::cdacbench::simulate_all [file join $folder run] {a {* a} b {* b} c {* c}}} message]
    }
    list $status $message
} -match glob -result {1 {ngspice in *: Error: no such vector top}}

test cdac_bench-runs-first-error-kept {of two failing runs, the first in deck order is reported} -body {
    set folder [::cdac_bench_test::fake_ngspice two_fail {[ "$2" = "a.sp" ] && echo "Error: from a"; [ "$2" = "b.sp" ] && echo "Error: from b"; exit 0}]
    ::cdac_bench_test::with_path [file join $folder bin]:$::env(PATH) {
        set first [catch {::cdacbench::simulate_all [file join $folder run] {a {* a} b {* b}}} one]
        set second [catch {::cdacbench::simulate_all [file join $folder run2] {b {* b} a {* a}}} two]
    }
    list $first [string match "*Error: from a" $one] $second [string match "*Error: from b" $two]
} -result {1 1 1 1}

test cdac_bench-runs-no-ngspice {without ngspice on PATH the call fails} -body {
    set folder [file join $::cdac_bench_test::rundir no_ngspice]
    file delete -force $folder
    ::cdac_bench_test::with_path /nonexistent {
        set status [catch {::cdacbench::simulate_all $folder {a {* a}}} message]
    }
    list $status $message
} -match glob -result {1 {ngspice did not start in *}}

test cdac_bench-runs-one-deck {simulate runs one deck and returns its log} -body {
    set folder [::cdac_bench_test::fake_ngspice one_deck]
    ::cdac_bench_test::with_path [file join $folder bin]:$::env(PATH) {
        set text [::cdacbench::simulate [file join $folder run] only {* only}]
    }
    string trim $text
} -result {deck = only.sp}

# SMALL COUPLING CAPACITORS
# The capacitors of a written netlist, element name to its two nodes and value.
proc ::cdac_bench_test::capacitors {path} {
    set result [dict create]
    foreach line [::cdacbench::lines $path] {
        if {[string index $line 0] eq "c"} {
            lassign [regexp -all -inline {\S+} [regsub {c=} $line ""]] element a b value
            dict set result $element [list $a $b [format %.6g [::cdacbench::number $value]]]
        }
    }
    return $result
}

proc ::cdac_bench_test::decoupled {args} {
    variable cases
    variable rundir
    file mkdir $rundir
    set out [file join $rundir decoupled.spice]
    set count [::cdacbench::decouple [file join $cases decouple.spice] $out {*}$args]
    list $count [capacitors $out]
}

test cdac-bench-decouple-split {couplings under 1 fF between other nets are split to ground, each half of the full value} -body {
    lassign [::cdac_bench_test::decoupled] count capacitors
    list $count [lsort [lmap {name value} $capacitors {expr {[lindex $value 1] eq "0" ? $name : [continue]}}]] \
        [dict get $capacitors c1_a] [dict get $capacitors c1_b] [dict get $capacitors c10_a] [dict get $capacitors c10_b]
} -result {3 {c10_a c10_b c1_a c1_b c8 c9_a c9_b} {b1__1 0 9.9e-16} {b2 0 9.9e-16} {b1__1 0 5e-16} {g1 0 5e-16}}

test cdac-bench-decouple-kept {the bound itself, above it, top, vcm wiring in either order and ground stay} -body {
    lassign [::cdac_bench_test::decoupled] count capacitors
    lmap name {c2 c3 c4 c5 c6 c7 c8} {dict get $capacitors $name}
} -result {{b1 b2 1e-15} {b2 b1__1 1.01e-15} {top b1 1e-16} {b2 top 1e-16} {vcm__1 g1 2e-16} {g1 vcm__1 2e-16} {g1 0 3e-16}}

test cdac-bench-decouple-total {each node keeps its total capacitance} -body {
    set before [::cdac_bench_test::capacitors [file join $::cdac_bench_test::cases decouple.spice]]
    lassign [::cdac_bench_test::decoupled] count after
    set totals {}
    foreach capacitors [list $before $after] {
        set total [dict create]
        dict for {name value} $capacitors {
            lassign $value a b farads
            foreach node [list $a $b] {
                set sum [expr {[dict exists $total $node] ? [dict get $total $node] : 0.0}]
                dict set total $node [expr {$sum + $farads}]
            }
        }
        dict unset total 0
        lappend totals [lmap node [lsort [dict keys $total]] {format %s=%.4g $node [dict get $total $node]}]
    }
    expr {[lindex $totals 0] eq [lindex $totals 1] ? "same" : $totals}
} -result same

test cdac-bench-decouple-bound {a bound of 1.02 fF also splits the capacitors at and just over 1 fF} -body {
    lassign [::cdac_bench_test::decoupled 1.02e-15] count capacitors
    list $count [dict exists $capacitors c2_a] [dict exists $capacitors c3_b]
} -result {5 1 1}

test cdac-bench-decouple-kept-nets {with vcm not kept, its wiring couplings are split too} -body {
    lassign [::cdac_bench_test::decoupled 1e-15 {top vdd vss vrefp vrefn}] count capacitors
    list $count [dict exists $capacitors c6_a] [dict exists $capacitors c7_b] [dict exists $capacitors c4]
} -result {5 1 1 1}

test cdac-bench-decouple-garbled {a capacitor value that is not a number fails} -body {
    set path [::cdac_bench_test::variant decouple.spice garbled_cap.spice {0.99f 0.9x9f}]
    ::cdacbench::decouple $path [file join $::cdac_bench_test::rundir garbled_out.spice]
} -returnCodes error -match glob -result {not a number: '0.9x9f'}

test cdac-bench-decouple-short {a capacitor without its value fails} -body {
    set path [::cdac_bench_test::variant decouple.spice short_cap.spice {"C8 g1 0 0.3f" "C8 g1 0"}]
    ::cdacbench::decouple $path [file join $::cdac_bench_test::rundir short_out.spice]
} -returnCodes error -match glob -result {unreadable capacitor in *: 'c8 g1 0'}

test cdac-bench-decouple-short-resistor {a resistor without its value fails} -body {
    set path [::cdac_bench_test::variant decouple.spice short_res.spice {"R2 b1 b1__1 1" "R2 b1 b1__1"}]
    ::cdacbench::decouple $path [file join $::cdac_bench_test::rundir short_res_out.spice]
} -returnCodes error -match glob -result {unreadable resistor in *: 'r2 b1 b1__1'}

test cdac-bench-decouple-missing {a missing netlist fails} -body {
    ::cdacbench::decouple [file join $::cdac_bench_test::cases no_such_netlist.spice] [file join $::cdac_bench_test::rundir missing_out.spice]
} -returnCodes error -match glob -result {no such file: *no_such_netlist.spice}

foreach name [info globals] {
    if {$name ni $::cdac_bench_test_globals && $name ne "cdac_bench_test_globals"} {
        unset ::$name
    }
}
unset ::cdac_bench_test_globals
file delete -force $::cdac_bench_test::rundir
cleanupTests
