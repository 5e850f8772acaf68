package require tcltest 2.5
namespace import ::tcltest::*

# globals that the bodies leave are removed at the end, so no later file sees them
set ::codes_test_globals [info globals]
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests cdac_env.tcl]
source [file join $root benches codes.tcl]

namespace eval ::codes_test {
    variable root $::root
    variable cases [file join $root tests cases]
    variable rundir [file join $root build tests codes]
    variable p [dict get [weights::design] p]
    variable vdd 1.8
    variable lsb [expr {1.8 / 2048}]
    variable gain 0.98
}

proc ::codes_test::command {name netlist {output ""} {corner tt}} {
    variable rundir
    ::cdac_env::command codes [file join $rundir $name] $netlist $output $corner
}

proc ::codes_test::figure {text name} {
    if {![regexp -line "^$name = (\\S+)\$" $text -> value]} {
        error "no $name in: $text"
    }
    return $value
}

# Readings of the 20 conversions as the transient would give them: each
# input at the centre of its code, decisions of the design loop, and the top
# plate at its settled value plus the error given for {conversion step}, in
# LSB. codes, when given, replaces the decisions of each conversion by those
# of another code.
proc ::codes_test::readings {{errors {}} {codes {}}} {
    variable p
    variable vdd
    variable lsb
    variable gain
    set values [dict create]
    set inputs {}
    set expected {}
    set i 0
    foreach code $::codes::codes {
        incr i
        set x [::codes::centre $code $gain]
        lappend inputs [expr {$x * $lsb}]
        lappend expected $code
        if {[llength $codes] > 0} {
            set x [::codes::centre [lindex $codes $i-1] $gain]
        }
        set decisions [lindex [weights::convert_vcm $x $gain $p] 1]
        set levels [::codes::settled [lindex $inputs end] $decisions $p $gain $vdd]
        foreach level $levels d $decisions k [::codes::range 12] {
            set error [expr {[dict exists $errors "$i $k"] ? [dict get $errors "$i $k"] : 0.0}]
            dict set values top_${i}_$k [expr {$level + $error * $lsb}]
            dict set values decision_${i}_$k [expr {double($d)}]
        }
    }
    list $values $inputs $expected
}

proc ::codes_test::figures {args} {
    variable p
    variable vdd
    variable gain
    lassign [readings {*}$args] values inputs expected
    ::codes::figures $values $inputs $expected $p $gain $vdd $p
}

# INPUTS AND DECODING
# The centre of every code of the design loop referred to vcm decodes to
# that code, with and without a parasitic.
test codes-centres {every code centre of the design loop gives its own code} {
    set wrong {}
    foreach gain {1.0 0.97} {
        for {set code 0} {$code <= 1023} {incr code} {
            lassign [weights::convert_vcm [::codes::centre $code $gain] $gain $::codes_test::p] model decisions
            if {$model != $code || [::codes::decode $decisions $::codes_test::p] != $code} {
                lappend wrong "$gain $code"
            }
        }
    }
    set wrong
} {}

test codes-decode-ends {all decisions 0 give code 0, all 1 give 1023} {
    list [::codes::decode [lrepeat 12 0] $::codes_test::p] [::codes::decode [lrepeat 12 1] $::codes_test::p]
} {0 1023}

# Input 0.45 V at 1.8 V, g = 0.98: step 1 adds 0.98 x 512 LSB, a 1 at
# step 1 takes 0.98 x 246 LSB off at step 2, and a 0 at step 2 adds
# 0.98 x 113 LSB at step 3.
test codes-settled {the settled level follows the moves of the decisions} {
    set levels [::codes::settled 0.45 {1 0 1 1 1 1 1 1 1 1 1 1} $::codes_test::p 0.98 1.8]
    list [format %.9f [lindex $levels 0]] [format %.9f [lindex $levels 1]] [format %.9f [lindex $levels 2]]
} [list [format %.9f [expr {0.45 + 0.98 * 512 * 1.8 / 2048}]] \
    [format %.9f [expr {0.45 + 0.98 * (512 - 246) * 1.8 / 2048}]] \
    [format %.9f [expr {0.45 + 0.98 * (512 - 246 + 113) * 1.8 / 2048}]]]

test codes-order {every middle code follows an extreme one} {
    set wrong {}
    foreach code $::codes::codes i [::codes::range 20] {
        set extreme [expr {$code < 10 || $code > 1013}]
        if {$extreme != ($i % 2)} {
            lappend wrong $code
        }
    }
    list [llength $::codes::codes] [llength [lsort -unique $::codes::codes]] $wrong \
        [expr {[lsearch -all -inline -regexp $::codes::codes {^(511|512|757|758)$}] eq {511 512 757 758}}]
} {20 20 {} 1}

test codes-slot-ends {slot k of conversion i ends 140 ns (i - 1) + 20 ns + 10 ns k} {
    list [format %.4g [::codes::slot_end 1 1]] [format %.4g [::codes::slot_end 1 12]] [format %.4g [::codes::slot_end 20 12]]
} {3e-08 1.4e-07 2.8e-06}

# FIGURES
test codes-clean {clean readings give 20 matched codes and no error} {
    set result [::codes_test::figures]
    list [dict get $result matched] [lsort -unique [lmap pair [dict get $result worst] {format %.6f [lindex $pair 0]}]] \
        [expr {[dict get $result codes] eq $::codes::codes}]
} {20 0.000000 1}

# One conversion landing one code off is just past the row's minimum of 20.
test codes-one-wrong {one code off the model gives 19} {
    set codes $::codes::codes
    lset codes 7 [expr {[lindex $codes 7] + 1}]
    set result [::codes_test::figures {} $codes]
    list [dict get $result matched] [lindex [dict get $result codes] 7]
} {19 759}

# Just past and just under the step-10 limit of 0.5 LSB, on either side of
# the settled level, in both orders between two conversions.
test codes-worst-conversions {the worst conversion of a step is found whichever holds it} {
    set result {}
    foreach {first second} {0.5002 -0.4998 0.4998 -0.5002} {
        set worst [dict get [::codes_test::figures [dict create {3 10} $first {4 10} $second]] worst]
        lassign [lindex $worst 9] error i
        lappend result [format %.4f $error] $i
    }
    set result
} {0.5002 3 0.5002 4}

# 10.01 LSB at step 1, just past its limit of 10, and 19.99 LSB at step 2,
# just under its limit of 20, stay with their own steps.
test codes-steps-apart {each step keeps its own worst} {
    set worst [dict get [::codes_test::figures [dict create {5 1} 10.01 {6 2} -19.99]] worst]
    lmap pair [lrange $worst 0 2] {format "%.4f %d" {*}$pair}
} {{10.0100 5} {19.9900 6} {0.0000 1}}

test codes-decision-unknown {a decision level between 0 and 1 fails} -body {
    lassign [::codes_test::readings] values inputs expected
    dict set values decision_9_4 0.5
    ::codes::figures $values $inputs $expected $::codes_test::p 0.98 $::codes_test::vdd $::codes_test::p
} -returnCodes error -result {decision 4 of conversion 9 reads 0.5, neither 0 nor 1}

test codes-weights-count {a weight list of the wrong length fails} -body {
    lassign [::codes_test::readings] values inputs expected
    ::codes::figures $values $inputs $expected [lrange $::codes_test::p 0 10] 0.98 1.8 $::codes_test::p
} -returnCodes error -result {11 weights for 12 steps}

# COMMAND ON STORED OUTPUTS
# One file serves every run of the command: the 13 .ac states of design
# weights at g = 0.98, then the slot-end readings as meas prints them.
# change maps a printed name to the line that replaces its own, or to
# nothing to drop it.
proc ::codes_test::output {name {errors {}} {change {}} {codes {}}} {
    variable rundir
    variable p
    variable gain
    set lines [list "" "Circuit: * cdac weights, 13 .ac states (written by benches/linearity.tcl)" ""]
    foreach weight $p k [::codes::range 12] {
        lappend lines [format "state%d = %.12e" $k [expr {1e-4 + $weight * $gain / 1024}]]
    }
    lappend lines "state13 = 1.000000000000e-04" \
        [format "move_up = %.12e" [expr {$gain * 1023 / 1024 * 0.9}]] \
        [format "move_down = %.12e" [expr {$gain * 1023 / 1024 * 0.9}]] "" \
        "Circuit: * cdac closed-loop conversions (written by benches/codes.tcl)" "" "No. of Data Rows : 4021"
    lassign [readings $errors $codes] values
    dict for {key value} $values {
        lappend lines [format "%-20s=  %e" $key $value]
    }
    lappend lines "Note: Simulation executed from .control section "
    set lines [lmap line $lines {
        set key [lindex [split $line " ="] 0]
        expr {[dict exists $change $key] ? [dict get $change $key] : $line}
    }]
    set text [join $lines \n]
    file mkdir $rundir
    set path [file join $rundir $name.txt]
    set file [open $path w]
    puts $file $text
    close $file
    return $path
}

test codes-command-stored {the command prints the figures of the stored output} -body {
    lassign [::codes_test::command stored [file join $::codes_test::cases capsum_small.spice] \
        [::codes_test::output stored [dict create {2 12} 0.51 {19 3} -11.6]]] status text
    list $status [::codes_test::figure $text matched] [::codes_test::figure $text matched_measured_weights] \
        [format %.2f [::codes_test::figure $text step12_lsb]] [format %.2f [::codes_test::figure $text step3_lsb]] \
        [format %.2f [::codes_test::figure $text step7_lsb]] [::codes_test::figure $text gain] \
        [::codes_test::figure $text code3]
} -result {0 20 20 0.51 11.60 0.00 0.98 1023}

foreach {name change message} {
    missing_reading {top_5_7 ""} {top_5_7 missing from the ngspice output}
    missing_state {state4 ""} {state4 missing from the ngspice output}
    missing_move {move_down ""} {move_down missing from the ngspice output}
    gain_low {move_up "move_up = 0.4"} {move_up gives a gain of 0.44}
    garbled {decision_3_2 "decision_3_2        =  1.0Note: run interrupted"} {garbled line for decision_3_2}
    twice {top_9_9 "top_9_9 = 0.9\ntop_9_9 = 0.9"} {top_9_9 printed twice}
    nan {top_1_1 "top_1_1             =  nan"} {top_1_1 is not a finite number: 'nan'}
    error_line {top_2_2 "Error: measure top_2_2 failed"} {Error: measure top_2_2 failed}
} {
    test codes-command-$name "the command fails on an output with $name" -body {
        set path [::codes_test::output $name {} $change]
        lassign [::codes_test::command $name [file join $::codes_test::cases capsum_small.spice] $path] status text
        list $status [string match "*codes: *$message*" $text] [regexp -line {^matched = } $text]
    } -result {1 1 0}
}

# The first two conversions run alone, and the bench stops after them when
# they hold a code off the model; the other 18 run four to a transient, all
# at once. Each run leaves its deck, codesN.sp for the run that starts with
# conversion N.
proc ::codes_test::decks {name} {
    lsort -dictionary [lmap path [glob -nocomplain -directory [file join $::codes_test::rundir $name] codes*.sp] {
        file rootname [file tail $path]
    }]
}

foreach {name wrong matched done decks} {
    first_run_last 2 1 2 {codes1 codes_weights}
    first_run_first 1 1 2 {codes1 codes_weights}
} {
    test codes-command-stops-$name "a code off the model in conversion $wrong stops the bench after the first run" -body {
        set codes [lreplace $::codes::codes $wrong-1 $wrong-1 [expr {[lindex $::codes::codes $wrong-1] ^ 1}]]
        set path [::codes_test::output stops_$name {} {} $codes]
        lassign [::codes_test::command stops_$name [file join $::codes_test::cases capsum_small.spice] $path] status text
        list $status [::codes_test::figure $text matched] [regexp -line {^step\d+_lsb = } $text] \
            [regexp -line {^code(\d+) = } [lindex [regexp -all -inline -line {^code\d+ = .*$} $text] end] -> last] $last \
            [string match "*codes: stopped after conversion $done of 20, as the first run held a code off the model*" $text] \
            [::codes_test::decks stops_$name]
    } -result [list 0 $matched 0 1 $done 1 $decks]
}

foreach {name wrong} {second_run_first 3 last_run 19} {
    test codes-command-later-$name "a code off the model in conversion $wrong, after the first run, leaves every figure" -body {
        set codes [lreplace $::codes::codes $wrong-1 $wrong-1 [expr {[lindex $::codes::codes $wrong-1] ^ 1}]]
        set path [::codes_test::output later_$name {} {} $codes]
        lassign [::codes_test::command later_$name [file join $::codes_test::cases capsum_small.spice] $path] status text
        list $status [::codes_test::figure $text matched] \
            [expr {[::codes_test::figure $text code$wrong] == ([lindex $::codes::codes $wrong-1] ^ 1)}] \
            [expr {[::codes_test::figure $text step12_lsb] < 0.001}] [::codes_test::decks later_$name]
    } -result {0 19 1 1 {codes1 codes3 codes7 codes11 codes15 codes19 codes_weights}}
}

# A stand-in for the runs: it records each call's runs and returns the
# readings of their conversions. wrong, when given, is a conversion whose
# decisions are flipped in step 12.
proc ::codes_test::runner {{wrong 0}} {
    set ::codes_test::calls {}
    set ::codes_test::wrong $wrong
    proc ::codes_test::run {runs} {
        lappend ::codes_test::calls [lmap pair $runs {list [lindex $pair 1] [llength [lindex $pair 0]]}]
        lassign [::codes_test::readings] values
        set result [dict create]
        foreach pair $runs {
            lassign $pair inputs first
            set n [llength $inputs]
            dict for {key value} $values {
                regexp {_(\d+)_} $key -> i
                if {$i >= $first && $i < $first + $n} {
                    if {$i == $::codes_test::wrong && $key eq "decision_${i}_12"} {
                        set value [expr {1 - $value}]
                    }
                    dict set result $key $value
                }
            }
        }
        return $result
    }
}

proc ::codes_test::convert {count} {
    lassign [::codes_test::readings] values inputs expected
    lassign [::codes::conversions ::codes_test::run [lrange $inputs 0 $count-1] [lrange $expected 0 $count-1] \
        $::codes_test::p $::codes_test::gain $::codes_test::vdd $::codes_test::p] result done
    list $done [dict get $result matched] $::codes_test::calls
}

test codes-runs {the first run of two goes alone, the other runs of four together, numbered from their first} -body {
    ::codes_test::runner
    ::codes_test::convert 18
} -cleanup {
    rename ::codes_test::run {}
} -result {18 18 {{{1 2}} {{3 4} {7 4} {11 4} {15 4}}}}

test codes-runs-first-wrong {a code off the model in the first run leaves the others unrun} -body {
    ::codes_test::runner 2
    ::codes_test::convert 20
} -cleanup {
    rename ::codes_test::run {}
} -result {2 1 {{{1 2}}}}

test codes-runs-later-wrong {a code off the model in a later run is counted with every other} -body {
    ::codes_test::runner 3
    ::codes_test::convert 20
} -cleanup {
    rename ::codes_test::run {}
} -result {20 19 {{{1 2}} {{3 4} {7 4} {11 4} {15 4} {19 2}}}}

test codes-runs-one {two conversions or fewer make one run} -body {
    ::codes_test::runner
    ::codes_test::convert 2
} -cleanup {
    rename ::codes_test::run {}
} -result {2 2 {{{1 2}}}}

test codes-runs-three {a third conversion makes a second run of one} -body {
    ::codes_test::runner
    ::codes_test::convert 3
} -cleanup {
    rename ::codes_test::run {}
} -result {3 3 {{{1 2}} {{3 1}}}}

test codes-deck-numbering {a run's readings carry the conversion numbers and its own times} -body {
    set text [::codes::deck header.spice cells.spice 1.8 {0.1 0.2} 9]
    list [regexp -line {^meas tran top_9_1 find v\(top\) at=3e-08$} $text] \
        [regexp -line {^meas tran top_10_12 find v\(top\) at=2.8e-07$} $text] \
        [regexp -line {^meas tran decision_10_12 find v\(decision12\) at=2.85e-07$} $text] \
        [regexp -line {top_(1|11)_} $text] [regexp -line {^\.tran 1n 2.85e-07$} $text]
} -result {1 1 1 0 1}

test codes-command-no-log {the command fails when ngspice leaves no output} -body {
    lassign [::codes_test::command no_log [file join $::codes_test::cases capsum_small.spice] \
        [file join $::codes_test::rundir no_such_output.txt]] status text
    list $status [regexp -line {^matched = } $text]
} -result {1 0}

test codes-command-empty-log {the command fails on an empty output} -body {
    file mkdir $::codes_test::rundir
    close [open [file join $::codes_test::rundir empty.txt] w]
    lassign [::codes_test::command empty [file join $::codes_test::cases capsum_small.spice] \
        [file join $::codes_test::rundir empty.txt]] status text
    list $status [string match "*codes: state1 missing from the ngspice output*" $text]
} -result {1 1}

test codes-command-no-netlist {the command fails without its netlist} -body {
    lassign [::codes_test::command no_netlist [file join $::codes_test::cases no_such_netlist.spice] \
        [::codes_test::output no_netlist]] status text
    list $status [string match "*SIGNOFF_NETLIST names no readable file*" $text]
} -result {1 1}

test codes-command-no-iverilog {the command fails when the sequencer does not compile} -body {
    set folder [file join $::codes_test::rundir bin_iverilog]
    file mkdir $folder
    set fake [open [file join $folder iverilog] w]
    puts $fake "#!/bin/sh\necho 'iverilog: stand-in failure' >&2\nexit 2"
    close $fake
    file attributes [file join $folder iverilog] -permissions 0755
    set saved $::env(PATH)
    set ::env(PATH) $folder:$saved
    try {
        lassign [::codes_test::command no_iverilog [file join $::codes_test::cases capsum_small.spice] \
            [::codes_test::output no_iverilog]] status text
    } finally {
        set ::env(PATH) $saved
    }
    list $status [string match "*codes: iverilog could not compile*stand-in failure*" $text]
} -result {1 1}

# STAND-IN
# A copy of the stand-in with the changes given, for {from to} pairs. Its
# B-source switches leave ngspice 0.1 to 0.3 mV off the settled levels at the
# default reltol of 1e-3, a third of an LSB, so the copy tightens it to
# 1e-4. The extracted cdac moves by under 0.01 LSB between the two.
proc ::codes_test::standin {name {changes {}}} {
    variable rundir
    variable cases
    variable root
    file mkdir $rundir
    set file [open [file join $cases cdac_standin.spice]]
    set text [read $file]
    close $file
    foreach {from to} $changes {
        if {[string first $from $text] < 0} {
            error "no '$from' in the stand-in"
        }
        set text [string map [list $from $to] $text]
    }
    set text [string map [list "../../cells" [file join $root cells]] $text]
    set path [file join $rundir $name.spice]
    set file [open $path w]
    puts $file "$text\n.options reltol=1e-4"
    close $file
    return $path
}

# The bench's steps run in this process on a few codes: weights, inputs,
# transient and figures.
proc ::codes_test::direct {name netlist codes} {
    variable rundir
    variable p
    set folder [file join $rundir $name]
    file delete -force $folder
    set settings [::cdac_env::prepare $folder tt $netlist]
    set header [dict get $settings SIGNOFF_HEADER]
    set vdd [dict get $settings SIGNOFF_VDD]
    ::codes::compile $folder
    set text [::cdacbench::simulate $folder weights [::codes::prelude $header $netlist $vdd]]
    set weights [::linearity::weights [::linearity::states $text]]
    set W [dict get $weights W]
    set gain [lindex [::codes::gain $text $vdd] 0]
    set inputs [lmap code $codes {expr {[::codes::centre $code $gain] * $vdd / 2048}}]
    set text [::cdacbench::simulate $folder codes [::codes::deck $header $netlist $vdd $inputs]]
    set values [::cdacbench::printed $text [::codes::names [llength $inputs]]]
    list [::codes::figures $values $inputs $codes $W $gain $vdd $p] $W $gain
}

# The stand-in's switches are 20 ohm, so every slot settles far inside
# 0.01 LSB and the codes are those of the model and of the loop with the
# measured weights. The test lists the steps that read 0.01 LSB or more.
#
# KNOWN MISS (laccell:miss:codes_standin_step2). With trtol 7 in the deck,
# step 2 of conversion 1 reads 0.031 LSB; with the XSPICE default of 1
# every step read under 0.001 LSB. The miss stays listed until the deck
# reads the stand-in inside 0.01 LSB at every step.
test codes-standin {the stand-in converts the 20 inputs to their codes} -body {
    lassign [::codes_test::command standin [::codes_test::standin standin]] status text
    set steps [lmap k [::codes::range 12] {
        expr {[::codes_test::figure $text step${k}_lsb] < 0.01 ? [continue] : $k}
    }]
    list $status [::codes_test::figure $text matched] [::codes_test::figure $text matched_measured_weights] \
        $steps [::codes_test::figure $text code10]
} -result {0 20 20 2 266}

# HAND CALCULATION OF STEP 1, stand-in with a slow group-1 path
# The vrefp switch of each group-1 slice is cut to 0.7 mS, so a slice path
# is 1/0.7 mS + 20 ohm and the eight slices make R = 181.1 ohm. The other
# slices return to vcm through 20 ohm and count as ground, so group 1 moves
# through one time constant R C1 (Crest + Cp) / (C1 + Crest + Cp), with the
# capacitances summed from the netlist. The switch closes when en1 passes
# 0.7 vdd, 0.1 + 0.5 + 0.07 ns into the slot, and the top plate is left
# g W(1) exp(-t/tau) short at the slot end. The test holds the figure
# within 10 % of that, which a factor of 2 in R or C would break many times
# over.
test codes-standin-step1 {step 1 of a slow stand-in matches one time constant} -body {
    set changes {}
    for {set s 1} {$s <= 8} {incr s} {
        lappend changes "Bp_b1_$s ref_b1_$s vrefp i = v(ref_b1_$s, vrefp) * (1e-15 + 0.05 * on(v(p_on1)))" \
            "Bp_b1_$s ref_b1_$s vrefp i = v(ref_b1_$s, vrefp) * (1e-15 + 0.0007 * on(v(p_on1)))"
    }
    set netlist [::codes_test::standin slow $changes]
    lassign [::codes_test::direct slow $netlist {0 511}] result W gain
    set header [::cdac_env::header [file join $::codes_test::rundir header_tt.spice] tt]
    set sums [::cdacbench::capsum $netlist cdac [::cdacbench::mim_formula $header]]
    set c1 [dict get $sums groups 1]
    set rest [expr {[tcl::mathop::+ {*}[dict values [dict get $sums groups]]] - $c1 + [dict get $sums termination]}]
    set cp [dict get $sums parasitic]
    set r [expr {(1 / 0.0007 + 20) / 8}]
    set tau [expr {$r * $c1 * ($rest + $cp) / ($c1 + $rest + $cp)}]
    set hand [expr {$gain * [lindex $W 0] * exp(-(10e-9 - 0.67e-9) / $tau)}]
    set step1 [lindex [dict get $result worst] 0 0]
    list [dict get $result matched] [expr {abs($step1 / $hand - 1) < 0.10}] \
        [format "%.3g ns, hand %.3g LSB, bench %.3g LSB" [expr {$tau * 1e9}] $hand $step1]
} -match glob -result {2 1 *}

foreach name [info globals] {
    if {$name ni $::codes_test_globals && $name ne "codes_test_globals"} {
        unset ::$name
    }
}
unset ::codes_test_globals
# The run folder is kept for a failed run only.
if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $::codes_test::rundir
}

cleanupTests
