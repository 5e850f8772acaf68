package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root weights]
package require weights

set design [weights::load [file join $root weights sets g10m12.tcl]]
set example [weights::load [file join $root weights sets example3.tcl]]

# Every input on a 1/16 LSB grid over the full scale, integers included.
# Returns the inputs whose code differs from the ideal quantizer, the cases
# that break Proposition 1, and a step's count of inputs within q(k) of its Vref(k) and just
# beyond. Within means Vref - q < x <= Vref + q. A wrong 0 at Vref reaches up
# to code Vref + q - 1, which holds x up to Vref + q, and a wrong 1 reaches
# down to code Vref - q, which starts just above Vref - q. Just beyond is
# x = Vref - q or x = Vref + q + 1/16, where the wrong decision must stand.
proc proposition1 {weightset} {
    set p [dict get $weightset p]
    set q [dict get $weightset q]
    set M [llength $p]
    set full [expr {2 ** [dict get $weightset N]}]
    set wrong_code {}
    set missed {}
    set within [lrepeat $M 0]
    set beyond [lrepeat $M 0]
    for {set j 1} {$j < 16 * $full} {incr j} {
        set x [expr {$j / 16.0}]
        lassign [weights::convert $x $p $p] code decisions references
        if {$code != int(ceil($x)) - 1} {
            lappend wrong_code $x
        }
        for {set k 1} {$k <= $M} {incr k} {
            set window [expr {16 * [lindex $q $k-1]}]
            set offset [expr {$j - 16 * [lindex $references $k-1]}]
            if {$window == 0} {
                continue
            }
            if {-$window < $offset && $offset <= $window} {
                lset within $k-1 [expr {[lindex $within $k-1] + 1}]
                if {[weights::code $x $p $p $k] != $code} {
                    lappend missed [list within $k $x]
                }
            } elseif {$offset == -$window || $offset == $window + 1} {
                lset beyond $k-1 [expr {[lindex $beyond $k-1] + 1}]
                if {[weights::code $x $p $p $k] == $code} {
                    lappend missed [list beyond $k $x]
                }
            }
        }
    }
    list $wrong_code $missed $within $beyond
}

# The same counts without the loop. Every decision prefix holds the grid
# inputs (low, high] in 16ths, cut at each Vref on the way down, and the
# window of its Vref(k) is clipped to them.
proc reachable {weightset} {
    set p [dict get $weightset p]
    set q [dict get $weightset q]
    set M [llength $p]
    set nodes [list [list 0 [expr {16 * 2 ** [dict get $weightset N] - 1}] [expr {16 * [lindex $p 0]}]]]
    set within {}
    set beyond {}
    for {set k 1} {$k <= $M} {incr k} {
        set window [expr {16 * [lindex $q $k-1]}]
        set inside 0
        set past 0
        set next {}
        foreach node $nodes {
            lassign $node low high reference
            if {$window > 0} {
                incr inside [expr {max(0, min($high, $reference + $window) - max($low, $reference - $window))}]
                foreach edge [list [expr {$reference - $window}] [expr {$reference + $window + 1}]] {
                    incr past [expr {$low < $edge && $edge <= $high}]
                }
            }
            if {$k < $M} {
                set move [expr {16 * [lindex $p $k]}]
                if {$low < min($high, $reference)} {
                    lappend next [list $low [expr {min($high, $reference)}] [expr {$reference - $move}]]
                }
                if {max($low, $reference) < $high} {
                    lappend next [list [expr {max($low, $reference)}] $high [expr {$reference + $move}]]
                }
            }
        }
        lappend within $inside
        lappend beyond $past
        set nodes $next
    }
    list $within $beyond
}

# EXAMPLE 3 AND FIG. 5

test weights-fig5-correct {input 23.5 of Example 3 with correct decisions} {
    set p [dict get $example p]
    weights::convert 23.5 $p $p
} {23 {1 1 0 0 0 1} {16 23 27 25 24 23}}

test weights-fig5-wrong {input 23.5 with a wrong second decision still gives 23} {
    set p [dict get $example p]
    weights::convert 23.5 $p $p 2
} {23 {1 0 1 1 1 1} {16 23 19 21 22 23}}

test weights-sign {d(k) = 1 only when x is above Vref(k)} {
    set p [dict get $example p]
    list [lindex [weights::convert 16.0 $p $p] 1 0] [lindex [weights::convert 16.001 $p $p] 1 0]
} {0 1}

test weights-range {the design set spans codes 0 to 1023} {
    set p [dict get $design p]
    list [weights::code -5 $p $p] [weights::code 0.5 $p $p] \
        [weights::code 1023.5 $p $p] [weights::code 1030 $p $p]
} {0 0 1023 1023}

test weights-wrong-step-range {a wrong decision outside 1 to M is refused} {
    set p [dict get $example p]
    list [catch {weights::convert 3 $p $p 7} message] $message \
        [catch {weights::convert 3 $p $p 0} message] $message \
        [catch {weights::convert 3 $p $p x} message] $message
} {1 {wrong decision at step '7', steps run from 1 to 6} 1 {wrong decision at step '0', steps run from 1 to 6} 1 {wrong decision at step 'x', steps run from 1 to 6}}

test weights-wrong-step-ends {a wrong decision at step 1 or M is taken} {
    set p [dict get $example p]
    list [lindex [weights::convert 23.5 $p $p 1] 1] [lindex [weights::convert 23.5 $p $p 6] 1]
} {{0 1 1 1 1 1} {1 1 0 0 0 0}}

test weights-convert-count {five weights for six steps are refused} {
    set p [dict get $example p]
    list [catch {weights::convert 3 [lrange $p 0 end-1] $p} message] $message
} {1 {5 weights for 6 steps}}

# PROPOSITION 1

# Hand count for Example 3. Every window of step k holds 32 q(k) grid inputs
# and lies inside its node, so step k gives 2^(k-1) 32 q(k). Just beyond
# lies outside the node for Vref(4) = 15 above (16.0625 takes d(1) = 1) and
# for Vref(4) = 17 below (16), so step 4 has 14 such inputs, not 16.
test weights-proposition1-example3 {Proposition 1 for every step of Example 3} {
    lassign [proposition1 $example] wrong_code missed within beyond
    list $wrong_code $missed $within $beyond [reachable $example]
} {{} {} {64 64 128 256 0 0} {2 4 8 14 0 0} {{64 64 128 256 0 0} {2 4 8 14 0 0}}}

# From step 6 on some windows reach past their node, so the counts fall
# below 2^(k-1) 32 q(k) (4096 at step 6).
test weights-proposition1-design {Proposition 1 for every step of the design set} {
    lassign [proposition1 $design] wrong_code missed within beyond
    list $wrong_code $missed [expr {[list $within $beyond] eq [reachable $design]}] \
        [lrange $within 0 4] [lmap count $beyond {expr {$count > 0}}]
} {{} {} 1 {640 2560 2944 3584 4608} {1 1 1 1 1 1 1 1 1 0 0 0}}

test weights-proposition1-understated {q(3) one low breaks no case, only the count shows it} {
    lassign [proposition1 [dict replace $example q {2 1 0 1 0 0}]] wrong_code missed within
    list $missed $within
} {{} {64 64 0 256 0 0}}

# The four windows of step 3 each grow by 16 grid inputs on either side.
test weights-proposition1-overstated {q(3) one high is refused at the inputs past the true window} {
    lassign [proposition1 [dict replace $example q {2 1 2 1 0 0}]] wrong_code missed within
    list [lsort -unique [lmap case $missed {lrange $case 0 1}]] [llength $missed] [lindex $within 2]
} {{{within 3}} 128 256}

# Step 1 of the design set, q(1) = 20. At 20.5 from Vref(1) = 512 the wrong
# branch ends at code 512 - 246 + 265 = 531, one short.
test weights-proposition1-outside-design {just outside q(1) a wrong first decision is not corrected} {
    set p [dict get $design p]
    list [weights::code 531.5 $p $p] [weights::code 531.5 $p $p 1] \
        [weights::code 532.5 $p $p] [weights::code 532.5 $p $p 1]
} {531 531 532 531}

test weights-proposition1-outside-example3 {1.5 from Vref(2) = 23, past q(2) = 1, a wrong second decision is not corrected} {
    set p [dict get $example p]
    list [weights::code 24.5 $p $p] [weights::code 24.5 $p $p 2]
} {24 23}

# GAIN REFERRED TO VCM

# Hand calculation, g = 0.97, x = 699.5.
#   Vref(1) = 1024 - 0.97 * 512 = 527.36, d = 1
#   + 0.97 * 246 = 765.98 d = 0, - 0.97 * 113 = 656.37 d = 1,
#   + 0.97 * 65 = 719.42 d = 0, - 0.97 * 37 = 683.53 d = 1,
#   + 0.97 * 21 = 703.90 d = 0, - 0.97 * 13 = 691.29 d = 1,
#   + 0.97 * 7 = 698.08 d = 1, + 0.97 * 4 = 701.96 d = 0,
#   - 0.97 * 2 = 700.02 d = 0, - 0.97 * 2 = 698.08 d = 1,
#   + 0.97 * 1 = 699.05 d = 1
#   code = 512 + 246 - 113 + 65 - 37 + 21 - 13 + 7 + 4 - 2 - 2 + 1 + 0 = 689
# Check: code c starts at 1024 - g (1024 - c), 699.05 for 689 and 700.02
# for 690, which brackets 699.5.
test weights-gain-vcm-hand {the Vcm-referred loop at g = 0.97 gives code 689 for x = 699.5} {
    set result [weights::convert_vcm 699.5 0.97 [dict get $design p]]
    list [lindex $result 0] [lindex $result 1] \
        [lmap reference [lindex $result 2] {format %.2f $reference}]
} {689 {1 0 1 0 1 0 1 1 0 0 1 1} {527.36 765.98 656.37 719.42 683.53 703.90 691.29 698.08 701.96 700.02 698.08 699.05}}

test weights-gain-vcm-unity {at g = 1 the Vcm-referred loop equals the design loop} {
    set p [dict get $design p]
    set differ {}
    foreach x {0.5 255.25 511.5 512.5 757.75 1023.5} {
        set referred [lrange [weights::convert_vcm $x 1.0 $p] 0 1]
        if {$referred ne [lrange [weights::convert $x $p $p] 0 1]} {
            lappend differ $x
        }
    }
    set differ
} {}

# At g = 0.9 code c starts at 1024 - 0.9 (1024 - c), so 924.1 for 913 and
# 925.0 for 914. Referred to Vrefn the code would be 924.5 / 0.9, above 1023.
test weights-gain-vcm-pivot {below unity gain the codes pivot about Vcm} {
    set p [dict get $design p]
    list [lindex [weights::convert_vcm 1023.9 0.9 $p] 0] \
        [lindex [weights::convert_vcm 924.5 0.9 $p] 0]
} {1023 913}

cleanupTests
