package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root weights]
package require weights

set p [dict get [weights::design] p]

proc case_file {name} {
    file join $::root tests cases $name
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc figure_at {result kind figure code} {
    lindex [dict get $result $kind $figure] [expr {$code - 1}]
}

# W(2) LOW BY A KNOWN AMOUNT

# Hand calculation, W(2) = 246 - d with d = 0.3, decoded with the design set.
# Above Vref(1) = 512 every later reference sits d low, so the loop acts on
# x + d, and below it on x - d. The transitions are
#   T(c) = c + d for c <= 511, T(512) = 512, T(c) = c - d for c >= 513.
# Codes 511 and 512 are 1 - d wide. The endpoint width is
#   (T(1023) - T(1)) / 1022 = (1022 - 2d) / 1022 = 1021.4 / 1022,
# so DNL(511) = DNL(512) = 0.7 * 1022 / 1021.4 - 1 = -0.29959, every other
# code 1022 / 1021.4 - 1 = +0.00059. INL(511) = 510 * 0.6 / 1021.4 = +0.29959
# and INL(513) = -0.29959. Bisection to 0.001 LSB leaves up to 0.001 on each.
set low [weights::linearity [weights::read_weights [case_file weights_w2_low.txt]] $p]

test weights-linearity-w2-transitions {outer transitions at 1.3 and 1022.7} {
    list [near [dict get $low first] 1.3 0.001] [near [dict get $low last] 1022.7 0.001]
} {1 1}

test weights-linearity-w2-dnl {exact DNL -0.29959 at codes 511 and 512, +0.00059 at code 300} {
    list [near [figure_at $low exact dnl 511] -0.29959 0.0012] [near [figure_at $low exact dnl 512] -0.29959 0.0012] \
        [near [figure_at $low exact dnl 300] 0.00059 0.0012] \
        [expr {[dict get $low exact dnl_code] in {511 512}}] [near [dict get $low dnl_exact_lsb] 0.29959 0.0012]
} {1 1 1 1 1}

test weights-linearity-w2-inl {exact INL +0.29959 at code 511 and -0.29959 at code 513} {
    list [near [figure_at $low exact inl 511] 0.29959 0.0012] [near [figure_at $low exact inl 513] -0.29959 0.0012] \
        [near [dict get $low inl_exact_lsb] 0.29959 0.0012]
} {1 1 1}

# The ramp has 4095 / 1023 = 4.003 points a code, so its DNL moves in steps
# of about a quarter code.
test weights-linearity-w2-ramp {the ramp DNL and INL are within a quarter code of the exact ones} {
    list [expr {[dict get $low dnl_lsb] <= 0.30 + 0.25}] [expr {[dict get $low inl_lsb] <= 0.30 + 0.25}] \
        [dict get $low ramp dnl_code] [near [dict get $low step] [expr {1021.4 / 1022 * 1023 / 4095}] 1e-5]
} {1 1 511 1}

# OWN FULL SCALE

# W = 0.95 p, with W(2) a further 0.95 * 0.35 low. Scaling moves every
# transition by the same factor, so as above with d = 0.35 the exact DNL is
# 0.65 * 1022 / 1021.3 - 1 = -0.34956. The ramp follows the converter's own
# 0.95 LSB codes and still holds four points a code.
test weights-linearity-own-scale {a true DNL of 0.35 at g = 0.95 reads 0.35 exact and at most 0.5 on the ramp} {
    set W [lmap weight $p {expr {0.95 * $weight}}]
    lset W 1 [expr {0.95 * (246 - 0.35)}]
    set result [weights::linearity $W $p]
    list [near [dict get $result dnl_exact_lsb] 0.34956 0.0012] [expr {[dict get $result dnl_lsb] <= 0.5}] \
        [near [dict get $result exact width] [expr {0.95 * 1021.3 / 1022}] 1e-5]
} {1 1 1}

test weights-linearity-ideal {an ideal set has no exact DNL or INL} {
    set result [weights::linearity $p $p]
    list [expr {[dict get $result dnl_exact_lsb] <= 0.001}] [expr {[dict get $result inl_exact_lsb] <= 0.001}]
} {1 1}

# DNL LIMIT

test weights-met-limit {0.5 is met, 0.5001 in either figure is not} {
    list [weights::met 0.5 0.5] [weights::met 0.5001 0.5] [weights::met 0.5 0.5001] [weights::met -0.5001 0.2]
} {1 0 0 0}

# d = 0.51: DNL(511) = 0.49 * 1022 / 1020.98 - 1 = -0.50951
test weights-linearity-w2-past {W(2) 0.51 low is past the DNL limit} {
    set result [weights::linearity [weights::read_weights [case_file weights_w2_past.txt]] $p]
    list [near [dict get $result dnl_exact_lsb] 0.50951 0.0012] \
        [weights::met [dict get $result dnl_lsb] [dict get $result dnl_exact_lsb]]
} {1 0}

# d = 0.49 leaves codes 0.51 wide, which the ramp can catch with two points:
# 2 / 4.003 - 1 = -0.50037. The ramp figure then misses the limit while the
# exact one (-0.48951) meets it.
test weights-linearity-w2-quantized {a true DNL of 0.49 reads 0.5004 on the ramp} {
    set W $p
    lset W 1 [expr {246 - 0.49}]
    set result [weights::linearity $W $p]
    list [near [dict get $result dnl_lsb] 0.50037 0.0002] [near [dict get $result dnl_exact_lsb] 0.48951 0.0012] \
        [weights::met [dict get $result dnl_lsb] [dict get $result dnl_exact_lsb]]
} {1 1 0}

# WORST OF TWO

# Worst value and its code for each list of transitions.
proc extremes {figure first args} {
    lmap transitions $args {
        set result [weights::endpoint $transitions $first]
        list [format %.3f [dict get $result ${figure}_worst]] [dict get $result ${figure}_code]
    }
}

# Widths 1, 0.6, 1.3, 1.1 from T = 10 give an endpoint width of 1 and DNL
# 0, -0.4, +0.3, +0.1. Swapping the middle codes moves the -0.4 to the third.
test weights-worst-dnl-negative {-0.4 against +0.3, both orders} {
    extremes dnl 5 {10 11 11.6 12.9 14} {10 11 12.3 12.9 14}
} {{-0.400 6} {-0.400 7}}

test weights-worst-dnl-positive {+0.4 against -0.3, both orders} {
    extremes dnl 5 {10 11 12.4 13.1 14} {10 11 11.7 13.1 14}
} {{0.400 6} {0.400 7}}

# T = 0, 1.3, 1.55, 3 against the endpoint line 0, 1, 2, 3 gives INL
# 0, +0.3, -0.45, 0. Reversed, 0, 0.55, 2.3, 3 gives 0, -0.45, +0.3, 0.
test weights-worst-inl-negative {-0.45 against +0.3, both orders} {
    extremes inl 1 {0 1.3 1.55 3} {0 0.55 2.3 3}
} {{-0.450 3} {-0.450 2}}

test weights-worst-inl-positive {+0.45 against -0.3, both orders} {
    extremes inl 1 {0 1.45 1.7 3} {0 0.7 2.45 3}
} {{0.450 2} {0.450 3}}

test weights-worst-order {the larger magnitude wins in either order} {
    list [weights::worst {0.2 -0.7 0.6}] [weights::worst {0.6 -0.7 0.2}] [weights::worst {-0.1 0.3}]
} {{1 -0.7} {1 -0.7} {1 0.3}}

test weights-endpoint-short {two transitions are refused} {
    list [catch {weights::endpoint {1 2} 1} message] $message
} {1 {2 transitions, need 3 or more}}

# WEIGHTS FILE AND COMMAND

proc run_linearity {args} {
    set status [catch {exec tclsh [file join $::root weights linearity.tcl] {*}$args} output]
    list $status $output
}

test weights-file-read {one W(k) a line, comments skipped} {
    weights::read_weights [case_file weights_w2_low.txt]
} {512.0 245.7 113.0 65.0 37.0 21.0 13.0 7.0 4.0 2.0 2.0 1.0}

test weights-command-output {the command prints the four figures} {
    lassign [run_linearity [case_file weights_w2_low.txt]] status output
    set lines [split $output \n]
    list $status [lmap line $lines {lindex $line 0}] [lindex $lines 3] \
        [near [lindex $lines 1 2] 0.29959 0.0012]
} {0 {dnl_lsb dnl_exact_lsb inl_lsb dnl_met} {dnl_met = 1} 1}

test weights-command-past {the command reports dnl_met = 0 past the limit} {
    lassign [run_linearity [case_file weights_w2_past.txt]] status output
    list $status [lindex [split $output \n] 3]
} {0 {dnl_met = 0}}

test weights-command-missing {a missing weights file fails} {
    run_linearity [case_file weights_no_such_file.txt]
} [list 1 "linearity: weights file not found: [case_file weights_no_such_file.txt]"]

test weights-command-garbled {a line with a unit after the number fails} {
    run_linearity [case_file weights_garbled.txt]
} [list 1 "linearity: [case_file weights_garbled.txt]:2: not a number: '245.7 LSB'"]

test weights-command-nan {a NaN weight fails} {
    run_linearity [case_file weights_nan.txt]
} [list 1 "linearity: [case_file weights_nan.txt]:6: not a number: 'nan'"]

test weights-command-short {eleven weights for twelve steps fail} {
    run_linearity [case_file weights_short.txt]
} [list 1 "linearity: [case_file weights_short.txt]: 11 weights, the set has 12 steps"]

test weights-command-bad-set {a set file that fails its checks stops the command} {
    lassign [run_linearity [case_file weights_w2_low.txt] [case_file weights_garbled_brace.tcl]] status output
    list $status $output
} [list 1 "linearity: [case_file weights_garbled_brace.tcl]: not a list of keys and values"]

cleanupTests
