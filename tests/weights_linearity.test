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

proc range {from to} {
    set values {}
    for {set i $from} {$i <= $to} {incr i} {
        lappend values $i
    }
    return $values
}

proc design_with {k weight} {
    set W $::p
    lset W $k-1 $weight
    return $W
}

# SECOND METHOD

# Every Vref(k) the loop can compare against on any path. The code is
# constant between two neighbours, so a conversion at each midpoint gives the
# whole transfer as runs (low, high] of one code.
proc transfer {W p} {
    set level [list [lindex $W 0]]
    set references $level
    foreach weight [lrange $W 1 end] {
        set level [concat {*}[lmap reference $level {
            list [expr {$reference - $weight}] [expr {$reference + $weight}]
        }]]
        lappend references {*}$level
    }
    set references [lsort -real -unique $references]
    set edges [list [expr {[lindex $references 0] - 1}] {*}$references [expr {[lindex $references end] + 1}]]
    set runs {}
    foreach low [lrange $edges 0 end-1] high [lrange $edges 1 end] {
        set code [weights::code [expr {($low + $high) / 2.0}] $W $p]
        if {[llength $runs] && [lindex $runs end 2] == $code} {
            lset runs end 1 $high
        } else {
            lappend runs [list $low $high $code]
        }
    }
    return $runs
}

proc largest {values} {
    tcl::mathfunc::max {*}[lmap value $values {expr {abs($value)}}]
}

# Endpoint DNL and INL from code widths, INL(c) the sum of DNL below c.
proc errors {widths width} {
    set dnl [lmap size $widths {expr {$size / $width - 1}}]
    set inl 0.0
    set sum 0.0
    foreach error $dnl {
        lappend inl [set sum [expr {$sum + $error}]]
    }
    list [largest $dnl] [largest $inl]
}

# Worst DNL and INL by total width and by code density of the ramp from the
# runs of the transfer, then the number of falling transitions. A ramp point
# x lies in the run low < x <= high.
proc second {W p {points 4096}} {
    set runs [transfer $W $p]
    set first [lindex $runs 0 1]
    set last [lindex $runs end 0]
    set width [expr {($last - $first) / 1022.0}]
    set widths [lrepeat 1024 0.0]
    foreach run $runs {
        lassign $run low high code
        lset widths $code [expr {[lindex $widths $code] + $high - $low}]
    }

    set start [expr {$first - $width / 2}]
    set step [expr {($last - $first + $width) / ($points - 1.0)}]
    set hits [lrepeat 1024 0]
    set i 0
    for {set j 0} {$j < $points} {incr j} {
        set x [expr {$start + $j * $step}]
        while {$x > [lindex $runs $i 1]} {
            incr i
        }
        set code [lindex $runs $i 2]
        lset hits $code [expr {[lindex $hits $code] + 1}]
    }
    set inner [lrange $hits 1 end-1]
    set average [expr {[tcl::mathop::+ {*}$inner] / 1022.0}]

    set falls 0
    foreach below [lrange $runs 0 end-1] above [lrange $runs 1 end] {
        incr falls [expr {[lindex $above 2] < [lindex $below 2]}]
    }
    concat [errors [lrange $widths 1 end-1] $width] [errors $inner $average] $falls
}

proc agrees {result figures} {
    lassign $figures dnl_exact inl_exact dnl inl
    list [near [dict get $result dnl_exact_lsb] $dnl_exact 1e-9] [near [dict get $result inl_exact_lsb] $inl_exact 1e-9] \
        [near [dict get $result dnl_lsb] $dnl 1e-9] [near [dict get $result inl_lsb] $inl 1e-9]
}

# Lowest x with code(x) >= c by bisection, from a bracket of c - 2 to c + 2.
proc crossing {W p c {tolerance 0.001}} {
    set low [expr {$c - 2.0}]
    set high [expr {$c + 2.0}]
    if {[weights::code $low $W $p] >= $c || [weights::code $high $W $p] < $c} {
        error "no bracket for code $c"
    }
    while {$high - $low > $tolerance} {
        set middle [expr {($low + $high) / 2.0}]
        if {[weights::code $middle $W $p] >= $c} {
            set high $middle
        } else {
            set low $middle
        }
    }
    expr {($low + $high) / 2.0}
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
# and INL(513) = -0.29959.
set low [weights::linearity [weights::read_weights [case_file weights_w2_low.txt]] $p]
set narrow [expr {0.7 * 1022 / 1021.4 - 1}]

test weights-linearity-w2-transitions {outer transitions at 1.3 and 1022.7} {
    list [near [dict get $low first] 1.3 1e-9] [near [dict get $low last] 1022.7 1e-9]
} {1 1}

test weights-linearity-w2-dnl {exact DNL -0.29959 at codes 511 and 512, +0.00059 at code 300} {
    list [near [figure_at $low exact dnl 511] $narrow 1e-9] [near [figure_at $low exact dnl 512] $narrow 1e-9] \
        [near [figure_at $low exact dnl 300] [expr {1022 / 1021.4 - 1}] 1e-9] \
        [dict get $low exact dnl_code] [near [dict get $low dnl_exact_lsb] [expr {-$narrow}] 1e-9]
} {1 1 1 511 1}

test weights-linearity-w2-inl {exact INL +0.29959 at code 511 and -0.29959 at code 513} {
    list [near [figure_at $low exact inl 511] [expr {306 / 1021.4}] 1e-9] \
        [near [figure_at $low exact inl 513] [expr {-306 / 1021.4}] 1e-9] \
        [near [dict get $low inl_exact_lsb] [expr {306 / 1021.4}] 1e-9]
} {1 1 1}

# The ramp has about four points a code, so its DNL moves in steps of about
# a quarter code.
test weights-linearity-w2-ramp {the ramp figures equal the second method} {
    list {*}[agrees $low [second [weights::read_weights [case_file weights_w2_low.txt]] $p]] \
        [dict get $low ramp dnl_code] [near [dict get $low step] [expr {1021.4 / 1022 * 1023 / 4095}] 1e-9]
} {1 1 1 1 511 1}

# On a monotonic transfer the first crossings are the transitions, so the
# total widths give the bisected figures to within the bisection tolerance.
test weights-linearity-w2-bisected {total widths and bisected transitions agree on a monotonic transfer} {
    set W [weights::read_weights [case_file weights_w2_low.txt]]
    set transitions [lmap c [range 1 1023] {crossing $W $p $c}]
    set width [expr {([lindex $transitions end] - [lindex $transitions 0]) / 1022}]
    set dnl [lmap below [lrange $transitions 0 end-1] above [lrange $transitions 1 end] {
        expr {($above - $below) / $width - 1}
    }]
    set inl [lmap edge $transitions c [range 0 1022] {
        expr {($edge - [lindex $transitions 0]) / $width - $c}
    }]
    list [expr {[largest [lmap a $dnl b [dict get $low exact dnl] {expr {$a - $b}}]] <= 0.0012}] \
        [expr {[largest [lmap a $inl b [dict get $low exact inl] {expr {$a - $b}}]] <= 0.0012}]
} {1 1}

# OWN FULL SCALE

# W = 0.95 p, with W(2) a further 0.95 * 0.35 low. Scaling moves every
# transition by the same factor, so as above with d = 0.35 the exact DNL is
# 0.65 * 1022 / 1021.3 - 1 = -0.34956. The ramp follows the converter's own
# 0.95 LSB codes and still holds four points a code.
test weights-linearity-own-scale {a true DNL of 0.35 at g = 0.95 reads 0.35 exact and at most 0.5 on the ramp} {
    set W [lmap weight $p {expr {0.95 * $weight}}]
    lset W 1 [expr {0.95 * (246 - 0.35)}]
    set result [weights::linearity $W $p]
    list [near [dict get $result dnl_exact_lsb] [expr {1 - 0.65 * 1022 / 1021.3}] 1e-9] \
        [expr {[dict get $result dnl_lsb] <= 0.5}] \
        [near [dict get $result exact width] [expr {0.95 * 1021.3 / 1022}] 1e-9]
} {1 1 1}

# RAMP FLOOR

# Code c of the design weights is (c, c + 1], one leaf a code.
test weights-linearity-ideal-leaves {the ideal tree has one leaf a code} {
    set leaves [weights::leaves $p $p]
    list [llength $leaves] [lindex $leaves 0 1] [lindex $leaves end 0] \
        [expr {[lrange $leaves 1 end-1] eq [lmap c [range 1 1022] {list $c [expr {$c + 1}] $c}]}]
} {1024 1 1023 1}

# From 0.5 to 1023.5 in steps of 1023 / 4095, 4090 points land in codes 1
# to 1022, 4.002 a code, so an ideal converter reads a ramp DNL of 0.249 and
# an INL of 0.166.
test weights-linearity-ideal {an ideal set reads no exact error and the ramp floor} {
    set result [weights::linearity $p $p]
    set hits [dict get $result ramp hits]
    list [dict get $result dnl_exact_lsb] [dict get $result inl_exact_lsb] \
        [tcl::mathop::+ {*}$hits] [tcl::mathop::+ {*}[lrange $hits 1 end-1]] \
        {*}[agrees $result [second $p $p]] \
        [expr {[dict get $result dnl_lsb] > 0.24 && [dict get $result inl_lsb] > 0.16}]
} {0.0 0.0 4096 4090 1 1 1 1 1}

# Hand calculation, W(12) = 0.7. The last step compares against the code c
# reached so far, moved by 0.3 toward c - 1 after d(11) = 1 and toward c + 1
# after d(11) = 0. Every code is then 0.7, 1 or 1.3 wide, with T(1) = 1.3 and
# T(1023) = 1022.7, so the worst is 1.3 * 1022 / 1021.4 - 1 = +0.30076.
# Code 1 is 0.7 wide and catches two ramp points, 2 / 4.002 - 1 = -0.5002,
# so the ramp row fails while the exact row passes.
test weights-linearity-ramp-floor {W(12) = 0.7 reads 0.301 exact and -0.5002 at code 1 on the ramp} {
    set W [design_with 12 0.7]
    set result [weights::linearity $W $p]
    list [near [dict get $result dnl_exact_lsb] [expr {1.3 * 1022 / 1021.4 - 1}] 1e-9] \
        [near [figure_at $result exact dnl 1] $narrow 1e-9] \
        [dict get $result ramp dnl_code] [lindex [dict get $result ramp hits] 1] \
        [near [dict get $result ramp dnl_worst] [expr {2 / (4090 / 1022.0) - 1}] 1e-9] \
        {*}[agrees $result [second $W $p]] \
        [weights::met [dict get $result dnl_lsb] [dict get $result dnl_exact_lsb]]
} {1 1 1 2 1 1 1 1 1 0}

# DNL LIMIT

test weights-met-limit {0.5 is met, 0.5001 in either figure is not} {
    list [weights::met 0.5 0.5] [weights::met 0.5001 0.5] [weights::met 0.5 0.5001] [weights::met -0.5001 0.2]
} {1 0 0 0}

# d = 0.51: DNL(511) = 0.49 * 1022 / 1020.98 - 1 = -0.50951
test weights-linearity-w2-past {W(2) 0.51 low is past the DNL limit} {
    set result [weights::linearity [weights::read_weights [case_file weights_w2_past.txt]] $p]
    list [near [dict get $result dnl_exact_lsb] [expr {1 - 0.49 * 1022 / 1020.98}] 1e-9] \
        [weights::met [dict get $result dnl_lsb] [dict get $result dnl_exact_lsb]]
} {1 0}

# d = 0.49 leaves codes 0.51 wide, which the ramp can catch with two points.
# The ramp figure then misses the limit while the exact one (-0.48951)
# meets it.
test weights-linearity-w2-quantized {a true DNL of 0.49 reads past 0.5 on the ramp} {
    set W [design_with 2 [expr {246 - 0.49}]]
    set result [weights::linearity $W $p]
    list [expr {[dict get $result dnl_lsb] > 0.5}] [near [dict get $result dnl_exact_lsb] [expr {1 - 0.51 * 1022 / 1021.02}] 1e-9] \
        [weights::met [dict get $result dnl_lsb] [dict get $result dnl_exact_lsb]]
} {1 1 0}

# FOLDED TRANSFER

# Hand calculation, W(2) = 246 + e with e = 0.1. As for W(2) low, the loop
# acts on x + e below 512 and on x - e above it, and the step 1 error is
# corrected. Code 511 holds (510.9, 511.9] and (512, 512.1], code 512 holds
# (511.9, 512] and (512.1, 513.1], so both are 1.1 wide and the transfer falls
# from 512 to 511 at x = 512. T(1) = 0.9 and T(1023) = 1023.1, so
# DNL(511) = 1.1 * 1022 / 1022.2 - 1 = +0.0998. The first crossing of 513 is
# 513.1 and of 512 is 511.9, which would give 1.2 * 1022 / 1022.2 - 1 = 0.2.
test weights-linearity-fold-narrow {W(2) = 246.1 reads DNL 0.0998 by total width, 0.2 by first crossing} {
    set W [design_with 2 246.1]
    set result [weights::linearity $W $p]
    set first [expr {([crossing $W $p 513 1e-6] - [crossing $W $p 512 1e-6]) * 1022 / 1022.2 - 1}]
    list [weights::code 511.95 $W $p] [weights::code 512.05 $W $p] \
        [near [dict get $result dnl_exact_lsb] [expr {1.1 * 1022 / 1022.2 - 1}] 1e-9] \
        [near [figure_at $result exact dnl 512] [expr {1.1 * 1022 / 1022.2 - 1}] 1e-9] \
        [near $first [expr {1.2 * 1022 / 1022.2 - 1}] 1e-5] \
        {*}[agrees $result [second $W $p]]
} {512 511 1 1 1 1 1 1 1}

# Hand calculation, W(2) = 247 (e = 1). Code 511 holds (510, 511] and
# (512, 513], code 512 holds (511, 512] and (513, 514], so both are 2 wide.
# T(1) = 0 and T(1023) = 1024, so the endpoint width is 1024 / 1022 and
# DNL(511) = DNL(512) = 2 * 1022 / 1024 - 1 = +0.99609. Every other code
# reads 1022 / 1024 - 1, so INL(511) = 510 * -2 / 1024 = -0.99609 and
# INL(513) = +0.99609.
test weights-linearity-fold-wide {W(2) = 247 reads DNL and INL of 0.99609} {
    set W [design_with 2 247]
    set result [weights::linearity $W $p]
    set hand [expr {2 * 1022 / 1024.0 - 1}]
    list [weights::code 511.5 $W $p] [weights::code 512.5 $W $p] \
        [near [figure_at $result exact dnl 511] $hand 1e-9] [near [figure_at $result exact dnl 512] $hand 1e-9] \
        [near [figure_at $result exact inl 511] -$hand 1e-9] [near [figure_at $result exact inl 513] $hand 1e-9] \
        [near [dict get $result dnl_exact_lsb] $hand 1e-9] [near [dict get $result inl_exact_lsb] $hand 1e-9] \
        {*}[agrees $result [second $W $p]]
} {512 511 1 1 1 1 1 1 1 1 1 1}

# Every step a few tenths of an LSB off, with folds as narrow as 0.015 LSB.
# The first crossings read 0.819 and 0.999 on this set.
test weights-linearity-fold-mixed {a set with many folds against the second method} {
    set W {512 246.210 112.895 64.855 37.115 21.016 12.915 7.126 4.128 2.021 2.092 1.068}
    set result [weights::linearity $W $p]
    set figures [second $W $p]
    list [format %.3f [dict get $result dnl_exact_lsb]] [format %.3f [dict get $result dnl_lsb]] \
        {*}[agrees $result $figures] [expr {[lindex $figures end] > 0}]
} {0.408 0.500 1 1 1 1 1}

# REACH

# With W(2) to W(12) at 0 every reference is 512, so the loop goes from
# code 0 to code 1023 at once.
test weights-linearity-no-inner-codes {a loop with no code between the end codes fails} {
    list [catch {weights::linearity [weights::read_weights [case_file weights_open_steps.txt]] $p} message] $message
} {1 {the loop reaches no code between 0 and 1023, it goes from one to the other at x = 512}}

# Hand calculation, W(12) = 1 with W(2) to W(11) at 0. Code 1 is (511, 512]
# and code 1022 is (512, 513], so the endpoint width is 2 / 1022 and each
# of the two reads 1022 / 2 - 1 = 510.
test weights-linearity-two-codes {one step beside W(1) reaches two inner codes} {
    set W [lreplace [lrepeat 12 0] 0 0 512]
    lset W 11 1
    set result [weights::linearity $W $p]
    list [near [figure_at $result exact dnl 1] 510 1e-9] [near [figure_at $result exact dnl 1022] 510 1e-9] \
        [figure_at $result exact dnl 2] [dict get $result exact dnl_code] [near [dict get $result dnl_lsb] 510 0.5]
} {1 1 -1.0 1 1}

# WORST OF TWO

# Worst value and its code for each list of widths.
proc extremes {figure first args} {
    lmap widths $args {
        set result [weights::profile $widths $first 1.0]
        list [format %.3f [dict get $result ${figure}_worst]] [dict get $result ${figure}_code]
    }
}

# Widths 1, 0.6, 1.3, 1.1 give DNL 0, -0.4, +0.3, +0.1. Swapping the middle
# codes moves the -0.4 to the third.
test weights-worst-dnl-negative {-0.4 against +0.3, both orders} {
    extremes dnl 5 {1 0.6 1.3 1.1} {1 1.3 0.6 1.1}
} {{-0.400 6} {-0.400 7}}

test weights-worst-dnl-positive {+0.4 against -0.3, both orders} {
    extremes dnl 5 {1 1.4 0.7 0.9} {1 0.7 1.4 0.9}
} {{0.400 6} {0.400 7}}

# Widths 1.3, 0.25, 1.45 give INL 0, +0.3, -0.45, 0 at codes 1 to 4.
# Reversed they give 0, +0.45, -0.3, 0.
test weights-worst-inl-negative {-0.45 against +0.3, both orders} {
    extremes inl 1 {1.3 0.25 1.45} {0.55 1.75 0.7}
} {{-0.450 3} {-0.450 2}}

test weights-worst-inl-positive {+0.45 against -0.3, both orders} {
    extremes inl 1 {1.45 0.25 1.3} {0.7 1.75 0.55}
} {{0.450 2} {0.450 3}}

test weights-worst-order {the larger magnitude wins in either order} {
    list [weights::worst {0.2 -0.7 0.6}] [weights::worst {0.6 -0.7 0.2}] [weights::worst {-0.1 0.3}]
} {{1 -0.7} {1 -0.7} {1 0.3}}

test weights-profile-empty {no code between the end codes is refused} {
    list [catch {weights::profile {} 1 1.0} message] $message
} {1 {no code between the end codes}}

test weights-profile-width {an average code width of 0 is refused} {
    list [catch {weights::profile {1 1} 1 0.0} message] $message
} {1 {average code width 0.0, must be above 0}}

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
        [near [lindex $lines 1 2] [expr {-$narrow}] 1e-6]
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

test weights-command-overflow {a weight past the double range fails} {
    run_linearity [case_file weights_overflow.txt]
} [list 1 "linearity: [case_file weights_overflow.txt]:3: out of range: '1.13e999'"]

test weights-command-short {eleven weights for twelve steps fail} {
    run_linearity [case_file weights_short.txt]
} [list 1 "linearity: [case_file weights_short.txt]: 11 weights, the set has 12 steps"]

test weights-command-no-inner-codes {a loop with no code between the end codes fails} {
    run_linearity [case_file weights_open_steps.txt]
} {1 {linearity: the loop reaches no code between 0 and 1023, it goes from one to the other at x = 512}}

test weights-command-bad-set {a set file that fails its checks stops the command} {
    lassign [run_linearity [case_file weights_w2_low.txt] [case_file weights_garbled_brace.tcl]] status output
    list $status $output
} [list 1 "linearity: [case_file weights_garbled_brace.tcl]: not a list of keys and values"]

cleanupTests
