package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib kit.tcl]
source [file join $root lib draw.tcl]
source [file join $root lib mos.tcl]
kit load sky130A

set grid [kit get grid]

# Transistor types of the table, those with a gate length
set transistors [lmap {type device} [kit get device] {
    expr {[dict exists $device lmin] ? $type : [continue]}
}]

# One grid step below value, as the table would write it
proc step_below {value} {
    format %.6g [expr {$value - $::grid}]
}

proc refusal {script} {
    list [catch {uplevel 1 $script} message] $message
}

# LENGTH AND WIDTH AT THE MINIMUM
test mos-2.0 {every transistor type is accepted at its own lmin and wmin} -body {
    lmap type $transistors {
        set device [kit get device.$type]
        lindex [refusal {mos::geometry $type [dict create w [dict get $device wmin] l [dict get $device lmin] fingers 1]}] 0
    }
} -result [lrepeat [llength $transistors] 0]

test mos-2.1 {every transistor type refuses l one grid step below its lmin} -body {
    set wrong {}
    foreach type $transistors {
        set device [kit get device.$type]
        set short [step_below [dict get $device lmin]]
        set expected "mos: l = $short is below the minimum [dict get $device lmin] of $type"
        set got [refusal {mos::geometry $type [dict create w [dict get $device wmin] l $short fingers 1]}]
        if {$got ne [list 1 $expected]} {
            lappend wrong $type $got
        }
    }
    set wrong
} -result {}

test mos-2.3 {every transistor type takes a 7 um finger and refuses one grid step wider} -body {
    set wrong {}
    set widest [kit get style.mos.finger_max]
    set wide [format %.6g [expr {$widest + $grid}]]
    foreach type $transistors {
        set device [kit get device.$type]
        set at [refusal {mos::geometry $type [dict create w $widest l [dict get $device lmin] fingers 1]}]
        set past [refusal {mos::geometry $type [dict create w $wide l [dict get $device lmin] fingers 1]}]
        if {[lindex $at 0] != 0 || $past ne [list 1 "mos: w = $wide is above the widest finger $widest fed from one end"]} {
            lappend wrong $type $at $past
        }
    }
    list $widest $wrong
} -result {7.0 {}}

test mos-2.2 {every transistor type refuses w one grid step below its wmin} -body {
    set wrong {}
    foreach type $transistors {
        set device [kit get device.$type]
        set narrow [step_below [dict get $device wmin]]
        set expected "mos: w = $narrow is below the minimum [dict get $device wmin] of $type"
        set got [refusal {mos::geometry $type [dict create w $narrow l [dict get $device lmin] fingers 1]}]
        if {$got ne [list 1 $expected]} {
            lappend wrong $type $got
        }
    }
    set wrong
} -result {}

test mos-2.3 {the table holds at least one transistor type} -body {
    expr {[llength $transistors] > 0}
} -result 1

# CONTACT ACROSS THE FINGER
# ihp-sg13g2 takes fingers narrower than a contact with its enclosures, so
# the contacted width is the limit there.
test mos-2.4 {a finger just wide enough for a contact is drawn, one grid step narrower fails} -setup {
    kit load ihp-sg13g2
} -body {
    set contacted [expr {[kit get rule.contact.size] + 2 * [kit get rule.contact.diff_enc_end]}]
    set narrow [format %.6g [expr {$contacted - $grid}]]
    list [lindex [refusal {mos::geometry nfet [dict create w $contacted]}] 0] \
        [refusal {mos::geometry nfet [dict create w $narrow]}]
} -cleanup {
    kit load sky130A
} -result [list 0 [list 1 "mos: w = 0.295 is too narrow for a contact across it, which needs 0.3"]]

test mos-2.5 {an option that mos does not take fails} -body {
    refusal {mos::geometry nfet {width 1.0}}
} -result {1 {mos: unknown option 'width' (w, l, fingers)}}

# SIZES THAT ARE NOT NUMBERS
test mos-3.0 {a word for w fails instead of comparing as text} -body {
    mos::geometry nfet [dict create w abc l [dict get [kit get device.nfet] lmin] fingers 1]
} -returnCodes error -result "mos: w = 'abc' is not a number"

test mos-3.1 {a word for l fails instead of comparing as text} -body {
    mos::geometry nfet {w 1.0 l zz fingers 1}
} -returnCodes error -result "mos: l = 'zz' is not a number"

test mos-3.2 {an empty w fails} -body {
    mos::geometry nfet [dict create w {} l 0.5 fingers 1]
} -returnCodes error -result "mos: w = '' is not a number"

test mos-3.3 {an empty l fails} -body {
    mos::geometry nfet [dict create w 1.0 l {} fingers 1]
} -returnCodes error -result "mos: l = '' is not a number"

test mos-3.4 {a w written in hex fails} -body {
    mos::geometry nfet {w 0x10 l 0.5 fingers 1}
} -returnCodes error -result "mos: w = '0x10' is not a number"

test mos-3.5 {an l with a leading zero, which Tcl would read as octal, fails} -body {
    mos::geometry nfet {w 1.0 l 010 fingers 1}
} -returnCodes error -result "mos: l = '010' is not a number"

test mos-3.6 {an infinite w fails} -body {
    mos::geometry nfet {w 1e400 l 0.5 fingers 1}
} -returnCodes error -result "mos: w = '1e400' is not a number"

test mos-3.7 {nan for l fails} -body {
    mos::geometry nfet {w 1.0 l nan fingers 1}
} -returnCodes error -result "mos: l = 'nan' is not a number"

test mos-3.8 {a number with trailing text fails} -body {
    mos::geometry nfet {w 1.0um l 0.5 fingers 1}
} -returnCodes error -result "mos: w = '1.0um' is not a number"

test mos-3.9 {a negative w is a number below the minimum} -body {
    mos::geometry nfet {w -1.0 l 0.5 fingers 1}
} -returnCodes error -result "mos: w = -1.0 is below the minimum [dict get [kit get device.nfet] wmin] of nfet"

test mos-3.10 {plain decimal forms are accepted} -body {
    lmap {w l} {1 1 2.5 .5 5e0 5e-1 6 0.50 +1.0 1.} {
        lindex [refusal {mos::geometry nfet [dict create w $w l $l fingers 1]}] 0
    }
} -result {0 0 0 0 0}

# FINGERS
test mos-4.0 {one finger is accepted} -body {
    lindex [refusal {mos::geometry nfet {w 1.0 l 0.5 fingers 1}}] 0
} -result 0

test mos-4.1 {finger counts that are no whole number of 1 or more fail} -body {
    lmap fingers {0 -1 {} two 2.0 010 0x2 { 2}} {
        lindex [refusal {mos::geometry nfet [dict create w 1.0 l 0.5 fingers $fingers]}] 1
    }
} -result [lmap fingers {0 -1 {} two 2.0 010 0x2 { 2}} {
    string cat "mos: fingers must be a whole number of 1 or more, not '$fingers'"
}]

test mos-4.2 {ten fingers are accepted and longer than one} -body {
    expr {[dict get [mos::geometry nfet {w 1.0 l 0.5 fingers 10}] length] > [dict get [mos::geometry nfet {w 1.0 l 0.5 fingers 1}] length]}
} -result 1

# CONTACT COLUMNS
set cut [kit get rule.contact.size]
set cut_space [kit get rule.contact.space]
set cut_pitch [expr {$cut + $cut_space}]

# Cuts in a span, as Magic lays them out
proc cuts {span} {
    expr {int(($span + $::cut_space) / $::cut_pitch + 1e-6)}
}

# Length of exactly n cuts
proc exact {n} {
    format %.6g [expr {$n * $::cut_pitch - $::cut_space}]
}

test mos-5.0 {a span of exactly five cuts keeps them} -body {
    lassign [mos::column 0 [exact 5] $cut $cut_space] low high
    list [format %.6g $low] [format %.6g $high]
} -result [list 0 [exact 5]]

test mos-5.1 {a span one grid step short of five cuts keeps three} -body {
    lassign [mos::column 0 [expr {[exact 5] - $grid}] $cut $cut_space] low high
    cuts [expr {$high - $low}]
} -result 3

test mos-5.2 {a span of exactly four cuts is trimmed to three} -body {
    lassign [mos::column 0 [exact 4] $cut $cut_space] low high
    cuts [expr {$high - $low}]
} -result 3

test mos-5.3 {the trimmed column is centred in the span, from either end} -body {
    lmap {low high} [list 1.0 [expr {1.0 + [exact 4]}] 2.0 [expr {2.0 + [exact 6] + 0.05}]] {
        lassign [mos::column $low $high $cut $cut_space] y0 y1
        format %.3f [expr {($y0 + $y1 - $low - $high) / 2.0}]
    }
} -result {0.000 0.000}

test mos-5.4 {one cut is kept where only one fits} -body {
    lassign [mos::column 0 $cut $cut $cut_space] low high
    list [format %.6g $low] [format %.6g $high]
} -result [list 0 [format %.6g $cut]]

test mos-5.5 {every odd length on the grid keeps an odd count} -body {
    set even {}
    for {set n 1} {$n <= 40} {incr n} {
        set span [expr {[exact 1] + $n * 7 * $grid}]
        lassign [mos::column 0 $span $cut $cut_space] low high
        if {[cuts [expr {$high - $low}]] % 2 == 0} {
            lappend even $span
        }
    }
    set even
} -result {}

cleanupTests
