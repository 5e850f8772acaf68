package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib kit.tcl]
source [file join $root lib draw.tcl]
source [file join $root lib unitcap.tcl]
kit load sky130A

# MAGIC STAND-INS
# The checks run before anything is painted, so plain tclsh serves. The
# stand-ins record each paint call and are removed at the end of the file.
set own_magic [expr {![namespace exists ::magic]}]
if {$own_magic} {
    namespace eval ::magic {
        variable painted {}
        proc box {args} {}
        proc paint {type} {variable painted; lappend painted $type}
        proc label {args} {}
        proc port {args} {}
    }
}

proc painted {script} {
    set ::magic::painted {}
    set status [catch {uplevel 1 $script} message]
    list $status $message [llength $::magic::painted]
}

# LIMITS FROM THE TABLE
set grid [kit get grid]
set pitch [kit get style.unitcap.pitch]
set minimum [kit get device.mim.wmin]
set bottom_enc [kit get rule.mim.bottom_enc]
set other_space [kit get rule.mim.bottom_other_space]
set tab [unitcap::tab]

proc on_grid {value} {
    format %.6g [expr {round($value / $::grid) * $::grid}]
}

# Widest plate: the bottom plate metal's enclosure on both sides and the
# space to unrelated bottom plate metal in the next cell. Longest plate: the
# same, plus the tab below.
set widest [on_grid [expr {$pitch - 2 * $bottom_enc - $other_space}]]
set longest [on_grid [expr {$pitch - 2 * $bottom_enc - $tab - $other_space}]]
set below [on_grid [expr {$minimum - $grid}]]
set middle [on_grid [expr {($minimum + $longest) / 2.0}]]

# MINIMUM WIDTH AND LENGTH
test unitcap-2.0 {a plate of the minimum width and length is drawn} -body {
    lrange [painted {unitcap::draw 0 0 [dict create w $minimum l $minimum]}] 0 0
} -result 0

test unitcap-2.1 {w one grid step below the minimum fails, l fine} -body {
    painted {unitcap::draw 0 0 [dict create w $below l $middle]}
} -result [list 1 "unitcap: $below x $middle um is below the minimum MiM width $minimum" 0]

test unitcap-2.2 {l one grid step below the minimum fails, w fine} -body {
    painted {unitcap::draw 0 0 [dict create w $middle l $below]}
} -result [list 1 "unitcap: $middle x $below um is below the minimum MiM width $minimum" 0]

# FIT TO THE PITCH
test unitcap-3.0 {the widest plate fits the pitch} -body {
    lindex [painted {unitcap::draw 0 0 [dict create w $widest l $middle]}] 0
} -result 0

test unitcap-3.1 {one grid step wider than the widest plate fails} -body {
    set past [on_grid [expr {$widest + $grid}]]
    painted {unitcap::draw 0 0 [dict create w $past l $middle]}
} -result [list 1 "unitcap: a [on_grid [expr {$widest + $grid}]] x $middle um unit does not fit a $pitch um pitch" 0]

test unitcap-3.2 {the longest plate fits the pitch} -body {
    lindex [painted {unitcap::draw 0 0 [dict create w $middle l $longest]}] 0
} -result 0

test unitcap-3.3 {one grid step longer than the longest plate fails} -body {
    set past [on_grid [expr {$longest + $grid}]]
    painted {unitcap::draw 0 0 [dict create w $middle l $past]}
} -result [list 1 "unitcap: a $middle x [on_grid [expr {$longest + $grid}]] um unit does not fit a $pitch um pitch" 0]

test unitcap-3.4 {the widest and longest plate together fit} -body {
    lindex [painted {unitcap::draw 0 0 [dict create w $widest l $longest]}] 0
} -result 0

test unitcap-3.5 {a pitch one grid step larger takes a plate one step wider and longer} -body {
    set larger [on_grid [expr {$pitch + $grid}]]
    set unit [unitcap::draw 0 0 [dict create w [on_grid [expr {$widest + $grid}]] l [on_grid [expr {$longest + $grid}]] \
        pitch $larger]]
    expr {[dict get $unit box] eq [list 0 0 [expr {0 + $larger}] [expr {0 + $larger}]]}
} -result 1

test unitcap-3.6 {the widest plate computed in floating point is not refused by rounding} -body {
    lindex [painted {unitcap::draw 0 0 [dict create w [expr {$pitch - 2 * $bottom_enc - $other_space}] l $middle]}] 0
} -result 0

test unitcap-3.7 {a plate the size of the pitch fails} -body {
    lindex [painted {unitcap::draw 0 0 [dict create w $pitch l $pitch]}] 0
} -result 1

# SIZES THAT ARE NOT NUMBERS
test unitcap-4.0 {a word for w fails and paints nothing} -body {
    painted {unitcap::draw 0 0 [dict create w abc l $middle]}
} -result {1 {unitcap: w = 'abc' is not a number} 0}

test unitcap-4.1 {a word for l fails and paints nothing} -body {
    painted {unitcap::draw 0 0 [dict create w $middle l abc]}
} -result {1 {unitcap: l = 'abc' is not a number} 0}

test unitcap-4.2 {an empty l fails} -body {
    painted {unitcap::draw 0 0 [dict create w $middle l {}]}
} -result {1 {unitcap: l = '' is not a number} 0}

test unitcap-4.3 {a word for the pitch fails} -body {
    painted {unitcap::draw 0 0 [dict create w $middle l $middle pitch nine]}
} -result {1 {unitcap: pitch = 'nine' is not a number} 0}

test unitcap-4.4 {a w with a leading zero, which Tcl would read as octal, fails} -body {
    painted {unitcap::draw 0 0 [dict create w 04 l $middle]}
} -result {1 {unitcap: w = '04' is not a number} 0}

test unitcap-4.5 {an infinite l fails} -body {
    painted {unitcap::draw 0 0 [dict create w $middle l 1e999]}
} -result {1 {unitcap: l = '1e999' is not a number} 0}

test unitcap-4.6 {nan for w fails} -body {
    painted {unitcap::draw 0 0 [dict create w NaN l $middle]}
} -result {1 {unitcap: w = 'NaN' is not a number} 0}

test unitcap-4.7 {a misspelt option fails} -body {
    painted {unitcap::draw 0 0 [dict create w $middle l $middle pich 9]}
} -result {1 {unitcap: unknown option 'pich' (w, l, pitch, arms, tie)} 0}

test unitcap-4.8 {an option without a value fails} -body {
    lindex [painted {unitcap::draw 0 0 [list w $middle l $middle pitch]}] 0
} -result 1

# IHP MIM SIZE
# The least MiM area of ihp-sg13g2 is 1.3 um2 (MIM.f), which a square of the
# least width 1.14 um (MIM.a) misses.
test unitcap-5.0 {the least ihp-sg13g2 plate keeps the MiM area, and one a grid step smaller does not} -body {
    kit load ihp-sg13g2
    set side [kit get device.mim.wmin]
    set smaller [expr {$side - [kit get grid]}]
    list [expr {$side * $side >= 1.3}] [expr {$smaller * $smaller >= 1.3}] [expr {$smaller >= 1.14}]
} -cleanup {
    kit load sky130A
} -result {1 0 1}

test unitcap-5.1 {a unit at the least ihp-sg13g2 size is drawn, and one a grid step smaller fails} -body {
    kit load ihp-sg13g2
    set side [kit get device.mim.wmin]
    set smaller [format %.6g [expr {$side - [kit get grid]}]]
    list [catch {unitcap::draw 0 0}] [catch {unitcap::draw 0 0 [dict create w $smaller l $side]} message] $message
} -cleanup {
    kit load sky130A
} -result {0 1 {unitcap: 1.14 x 1.145 um is below the minimum MiM width 1.145}}

if {$own_magic} {
    namespace delete ::magic
}

cleanupTests
