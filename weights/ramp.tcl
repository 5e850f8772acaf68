# METRICS

# Index and value of the largest magnitude, the first one on a tie.
proc weights::worst {values} {
    set index -1
    set worst 0.0
    set i 0
    foreach value $values {
        if {$index < 0 || abs($value) > abs($worst)} {
            set index $i
            set worst $value
        }
        incr i
    }
    return [list $index $worst]
}

# DNL and INL of codes first..first+n-1 from their widths and the width of
# an average code, in any one unit. INL(c) is the sum of DNL below c, so the
# list runs from INL(first) = 0 to INL(first + n), the lower edge of the code
# above the last.
proc weights::profile {widths first width} {
    if {[llength $widths] == 0} {
        fail "no code between the end codes"
    }
    if {!($width > 0)} {
        fail "average code width $width, must be above 0"
    }
    set dnl {}
    set inl {0.0}
    set sum 0.0
    foreach size $widths {
        set error [expr {$size / $width - 1}]
        lappend dnl $error
        lappend inl [set sum [expr {$sum + $error}]]
    }
    lassign [worst $dnl] dnl_index dnl_worst
    lassign [worst $inl] inl_index inl_worst
    dict create width $width dnl $dnl inl $inl \
        dnl_worst $dnl_worst dnl_code [expr {$first + $dnl_index}] \
        inl_worst $inl_worst inl_code [expr {$first + $inl_index}]
}

proc weights::met {dnl dnl_exact {limit 0.5}} {
    expr {abs($dnl) <= $limit && abs($dnl_exact) <= $limit}
}

# Output code range of the design weights by Eq. (2).
proc weights::span {p} {
    set rest [tcl::mathop::+ 0 {*}[lrange $p 1 end]]
    list [expr {[lindex $p 0] - $rest - 1}] [expr {[lindex $p 0] + $rest}]
}

# DECISION TREE

# weights::approximate run on intervals of the input instead of one input.
# Every node holds the inputs (low, high] that reach it and splits them at
# its Vref(k), so the leaves give every interval of one code in input order,
# folds included. The outer bounds lie past every reference.
proc weights::leaves {W p} {
    set M [llength $p]
    if {[llength $W] != $M} {
        fail "[llength $W] weights for $M steps"
    }
    set reach [tcl::mathop::+ 1.0 {*}[lmap weight $W {expr {abs($weight)}}]]
    set nodes [list [list [expr {[lindex $W 0] - $reach}] [expr {[lindex $W 0] + $reach}] \
        [lindex $W 0] [lindex $p 0]]]
    for {set k 1} {$k <= $M} {incr k} {
        set next {}
        foreach node $nodes {
            lassign $node low high reference code
            foreach d {0 1} from [list $low [expr {max($low, $reference)}]] \
                to [list [expr {min($high, $reference)}] $high] {
                if {$from >= $to} {
                    continue
                }
                set s [expr {2 * $d - 1}]
                if {$k < $M} {
                    lappend next [list $from $to [expr {$reference + $s * [lindex $W $k]}] \
                        [expr {$code + $s * [lindex $p $k]}]]
                } else {
                    lappend next [list $from $to {} [expr {$code - 1 + $d}]]
                }
            }
        }
        set nodes $next
    }
    lmap node $nodes {lreplace $node 2 2}
}

# LINEARITY

# Both methods normalise by the endpoint width (T(last) - T(first)) / (n),
# n codes between the end codes, with T(first) the top of the lowest code's
# run from below and T(last) the bottom of the highest code's run to the top.
#
# Exact: each code's total width, summed over every interval the tree gives
# it. Ramp: code density of a 4096-point ramp through weights::code over the
# converter's own full scale, from half a code below T(first) to half a code
# above T(last), with a code's width taken as its point count over the
# average count of the codes between the end codes.
proc weights::linearity {W p {points 4096}} {
    lassign [span $p] lowest highest
    set count [expr {$highest - $lowest - 1}]

    # transitions and total widths
    set leaves [leaves $W $p]
    set widths [lrepeat [expr {$highest - $lowest + 1}] 0.0]
    foreach leaf $leaves {
        lassign $leaf low high code
        set i [expr {$code - $lowest}]
        lset widths $i [expr {[lindex $widths $i] + $high - $low}]
    }
    set i 0
    while {[lindex $leaves $i 2] == $lowest} {
        set first [lindex $leaves $i 1]
        incr i
    }
    set i [expr {[llength $leaves] - 1}]
    while {[lindex $leaves $i 2] == $highest} {
        set last [lindex $leaves $i 0]
        incr i -1
    }
    if {$last <= $first} {
        fail "the loop reaches no code between $lowest and $highest,\
            it goes from one to the other at x = [format %.6g $first]"
    }
    set exact [profile [lrange $widths 1 end-1] [expr {$lowest + 1}] \
        [expr {($last - $first) / double($count)}]]

    # ramp
    set lsb [dict get $exact width]
    set start [expr {$first - $lsb / 2}]
    set step [expr {($last - $first + $lsb) / ($points - 1.0)}]
    set hits [lrepeat [expr {$highest - $lowest + 1}] 0]
    for {set j 0} {$j < $points} {incr j} {
        set i [expr {[code [expr {$start + $j * $step}] $W $p] - $lowest}]
        lset hits $i [expr {[lindex $hits $i] + 1}]
    }
    set inner [lrange $hits 1 end-1]
    set ramp [profile $inner [expr {$lowest + 1}] \
        [expr {[tcl::mathop::+ {*}$inner] / double($count)}]]
    dict set ramp hits $hits

    dict create first $first last $last step $step \
        ramp $ramp exact $exact \
        dnl_lsb [expr {abs([dict get $ramp dnl_worst])}] \
        dnl_exact_lsb [expr {abs([dict get $exact dnl_worst])}] \
        inl_lsb [expr {abs([dict get $ramp inl_worst])}] \
        inl_exact_lsb [expr {abs([dict get $exact inl_worst])}]
}

# WEIGHTS FILE

# One W(k) in LSB a line, k = 1 first. Blank lines and # comments are skipped.
proc weights::read_weights {path} {
    if {![file isfile $path]} {
        fail "weights file not found: $path"
    }
    set channel [open $path r]
    set lines [split [::read $channel] \n]
    close $channel
    set W {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $line]} {
            fail "$path:$number: not a number: '$line'"
        }
        set weight [expr {double($line)}]
        if {abs($weight) == Inf} {
            fail "$path:$number: out of range: '$line'"
        }
        lappend W $weight
    }
    return $W
}
