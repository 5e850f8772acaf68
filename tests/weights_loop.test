package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root weights]
package require weights

set design [weights::load [file join $root weights sets g10m12.tcl]]
set example [weights::load [file join $root weights sets example3.tcl]]

# Every input on a 1/16 LSB grid over the full scale, integers included.
# Returns the inputs whose code differs from the ideal quantizer, then those
# where a wrong decision at step k alone, with |x - Vref(k)| < q(k), changes
# the code, then how many such cases were run.
proc proposition1 {weightset} {
    set p [dict get $weightset p]
    set q [dict get $weightset q]
    set full [expr {2 ** [dict get $weightset N]}]
    set wrong_code {}
    set uncorrected {}
    set cases 0
    for {set j 1} {$j < 16 * $full} {incr j} {
        set x [expr {$j / 16.0}]
        lassign [weights::convert $x $p $p] code decisions references
        if {$code != int(ceil($x)) - 1} {
            lappend wrong_code $x
        }
        set k 0
        foreach reference $references redundancy $q {
            incr k
            if {abs($x - $reference) < $redundancy} {
                incr cases
                if {[weights::code $x $p $p $k] != $code} {
                    lappend uncorrected [list $k $x]
                }
            }
        }
    }
    list $wrong_code $uncorrected $cases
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
    list [catch {weights::convert 3 $p $p 7} message] $message
} {1 {wrong decision at step '7', steps run from 1 to 6}}

# PROPOSITION 1

test weights-proposition1-example3 {Proposition 1 for every step of Example 3} {
    lassign [proposition1 $example] wrong_code uncorrected cases
    list $wrong_code $uncorrected [expr {$cases > 0}]
} {{} {} 1}

test weights-proposition1-design {Proposition 1 for every step of the design set} {
    lassign [proposition1 $design] wrong_code uncorrected cases
    list $wrong_code $uncorrected [expr {$cases > 30000}]
} {{} {} 1}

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
