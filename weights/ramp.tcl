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

# Endpoint DNL and INL from the transitions T(c), c = first..first+n-1.
# Code c lies between T(c) and T(c+1), so the two outer codes have no width.
proc weights::endpoint {transitions first} {
    set count [llength $transitions]
    if {$count < 3} {
        fail "$count transitions, need 3 or more"
    }
    set low [lindex $transitions 0]
    set width [expr {([lindex $transitions end] - $low) / ($count - 1.0)}]
    if {$width <= 0} {
        fail "transitions do not rise from first to last"
    }
    set dnl {}
    set inl {}
    set j 0
    foreach edge $transitions {
        lappend inl [expr {($edge - $low) / $width - $j}]
        if {$j > 0} {
            lappend dnl [expr {($edge - $previous) / $width - 1}]
        }
        set previous $edge
        incr j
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

# TRANSITIONS

# Lowest x with code(x) >= c, to within the tolerance, from a bracket with
# code(low) < c <= code(high).
proc weights::bisect {W p c low high tolerance} {
    while {$high - $low > $tolerance} {
        set middle [expr {($low + $high) / 2.0}]
        if {[code $middle $W $p] >= $c} {
            set high $middle
        } else {
            set low $middle
        }
    }
    expr {($low + $high) / 2.0}
}

# Output code range of the design weights by Eq. (2).
proc weights::span {p} {
    set rest [tcl::mathop::+ 0 {*}[lrange $p 1 end]]
    list [expr {[lindex $p 0] - $rest - 1}] [expr {[lindex $p 0] + $rest}]
}

# LINEARITY

# Ramp over the converter's own full scale, from half a code below its first
# transition to half a code above its last. A ramp over the design full scale
# would put fewer than four points in a code once the gain drops below 1.
proc weights::linearity {W p {points 4096} {tolerance 0.001}} {
    lassign [span $p] lowest highest

    # outer transitions
    set reach [tcl::mathop::+ 1.0 {*}[lmap weight $W {expr {abs($weight)}}]]
    set low [expr {[lindex $W 0] - $reach}]
    set high [expr {[lindex $W 0] + $reach}]
    if {[code $low $W $p] != $lowest || [code $high $W $p] != $highest} {
        fail "the loop does not reach codes $lowest and $highest"
    }
    set first [bisect $W $p [expr {$lowest + 1}] $low $high $tolerance]
    set last [bisect $W $p $highest $low $high $tolerance]
    set width [expr {($last - $first) / ($highest - $lowest - 1.0)}]
    set start [expr {$first - $width / 2}]
    set step [expr {($last - $first + $width) / ($points - 1.0)}]

    # ramp
    set edges {}
    set brackets {}
    set reached $lowest
    set previous $start
    for {set j 0} {$j < $points} {incr j} {
        set x [expr {$start + $j * $step}]
        set c [code $x $W $p]
        while {$reached < $c} {
            incr reached
            lappend edges $x
            lappend brackets $previous
        }
        set previous $x
    }
    if {$reached != $highest} {
        fail "the ramp ends at code $reached, below $highest"
    }
    set ramp [endpoint $edges [expr {$lowest + 1}]]

    # exact transitions
    set exact {}
    set c $lowest
    foreach below $brackets above $edges {
        lappend exact [bisect $W $p [incr c] $below $above $tolerance]
    }
    set bisected [endpoint $exact [expr {$lowest + 1}]]

    dict create first $first last $last step $step \
        ramp $ramp exact $bisected \
        dnl_lsb [expr {abs([dict get $ramp dnl_worst])}] \
        dnl_exact_lsb [expr {abs([dict get $bisected dnl_worst])}] \
        inl_lsb [expr {abs([dict get $ramp inl_worst])}] \
        inl_exact_lsb [expr {abs([dict get $bisected inl_worst])}]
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
        lappend W [expr {double($line)}]
    }
    return $W
}
