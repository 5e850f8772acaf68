# CONVERSION

# Vref(k) = base + sum over i = 2..k of s(i-1) step(i), decided against x
# and decoded with the design weights p by Eq. (2). Returns the code, the
# decisions and the references.
proc weights::approximate {x base steps p wrong} {
    set M [llength $p]
    set flip [lrepeat [expr {$M + 1}] 0]
    foreach k $wrong {
        if {![string is integer -strict $k] || $k < 1 || $k > $M} {
            fail "wrong decision at step '$k', steps run from 1 to $M"
        }
        lset flip $k 1
    }

    set reference $base
    set code [lindex $p 0]
    set decisions {}
    set references {}
    for {set k 1} {$k <= $M} {incr k} {
        lappend references $reference
        set d [expr {($x > $reference) ^ [lindex $flip $k]}]
        lappend decisions $d
        set s [expr {2 * $d - 1}]
        if {$k < $M} {
            set reference [expr {$reference + $s * [lindex $steps $k-1]}]
            incr code [expr {$s * [lindex $p $k]}]
        } elseif {!$d} {
            incr code -1
        }
    }
    return [list $code $decisions $references]
}

# The DAC's own weights W(k) in LSB, Vref(1) = W(1).
proc weights::convert {x W p {wrong {}}} {
    if {[llength $W] != [llength $p]} {
        fail "[llength $W] weights for [llength $p] steps"
    }
    approximate $x [lindex $W 0] [lrange $W 1 end] $p $wrong
}

# Top-plate sampling with gain g = Ctot/(Ctot + Cp). The moves scale by g
# while the sampled input does not, so the transfer pivots at Vcm, which
# sits 2^N = 2 p(1) LSB above Vrefn.
proc weights::convert_vcm {x g p {wrong {}}} {
    set vcm [expr {2 * [lindex $p 0]}]
    set steps [lmap weight [lrange $p 1 end] {expr {$g * $weight}}]
    approximate $x [expr {$vcm - $g * [lindex $p 0]}] $steps $p $wrong
}

proc weights::code {x W p {wrong {}}} {
    lindex [convert $x $W $p $wrong] 0
}
