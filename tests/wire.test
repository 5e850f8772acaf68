package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {kit draw wire} {
    source [file join $root lib $part.tcl]
}
kit load sky130A

# MAGIC STAND-INS
# Each paint call is recorded with the box before it, so that via sizes can
# be read back in plain tclsh.
set own_magic [expr {![namespace exists ::magic]}]
if {$own_magic} {
    namespace eval ::magic {
        variable painted {}
        variable last {}
        proc box {args} {variable last; set last [lrange $args 1 end]}
        proc paint {type} {variable painted; variable last; lappend painted [list $type {*}$last]}
        proc label {args} {}
    }
}

proc painted {script} {
    set ::magic::painted {}
    set status [catch {uplevel 1 $script} message]
    list $status $message $::magic::painted
}

# TRACK ASSIGNMENT
test wire-1.0 {two wires over the same span are kept apart by their half widths and the space} -body {
    wire::assign {{a 0 10 0 20 1.0 5} {b 0 10 0 20 1.0 5}} 0.4
} -result {a 5 b 6.4}

test wire-1.1 {wires whose spans are apart by the space share a line} -body {
    wire::assign {{a 0 10 0 20 1.0 5} {b 10.4 20 0 20 1.0 5}} 0.4
} -result {a 5 b 5}

test wire-1.2 {spans apart by less than the space do not share a line} -body {
    wire::assign {{a 0 10 0 20 1.0 5} {b 10.395 20 0 20 1.0 5}} 0.4
} -result {a 5 b 6.4}

test wire-1.3 {a wire goes to the free line nearest its preferred one, below as well as above} -body {
    list [wire::assign {{a 0 10 0 20 1.0 5} {b 0 10 0 20 1.0 4.9}} 0.4] \
         [wire::assign {{a 0 10 0 20 1.0 5} {b 0 10 0 20 1.0 5.1}} 0.4]
} -result {{a 5 b 3.6} {a 5 b 6.4}}

test wire-1.4 {a preferred line outside the window is clipped to the window} -body {
    wire::assign {{a 0 10 2 8 1.0 30}} 0.4
} -result {a 8}

test wire-1.5 {a window just too small for the second wire fails} -body {
    wire::assign {{a 0 10 5 5 1.0 5} {b 0 10 4 6.395 1.0 5}} 0.4
} -returnCodes error -result {wire: no free track for b between 4 and 6.395}

test wire-1.6 {the same window just large enough takes the second wire} -body {
    wire::assign {{a 0 10 5 5 1.0 5} {b 0 10 4 6.4 1.0 5}} 0.4
} -result {a 5 b 6.4}

test wire-1.7 {a field that is not a number fails} -body {
    wire::assign {{a 0 ten 0 20 1.0 5}} 0.4
} -returnCodes error -result {wire: wire a has a value that is not a number: 'ten'}

test wire-1.8 {a wire line one field short fails} -body {
    wire::assign {{a 0 10 0 20 1.0}} 0.4
} -returnCodes error -result {wire: wire a has a value that is not a number: ''}

test wire-1.9 {a name given twice fails} -body {
    wire::assign {{a 0 10 0 20 1.0 5} {a 20 30 0 20 1.0 5}} 0.4
} -returnCodes error -result {wire: wire a is given twice}

test wire-1.10 {an empty window fails} -body {
    wire::assign {{a 0 10 8 2 1.0 5}} 0.4
} -returnCodes error -result {wire: wire a has an empty window 8 to 2}

# OVERLAP
test wire-2.0 {overlap of two crossing boxes} -body {
    wire::overlap {0 0 10 2} {4 -5 6 5}
} -result {4 0 6 2}

test wire-2.1 {boxes that only touch do not overlap} -body {
    wire::overlap {0 0 10 2} {10 0 12 2}
} -result {}

# VIAS
test wire-3.0 {a via2 area stays inside both metals by the larger enclosure} -body {
    lindex [painted {wire::via via2 0 0 1 1}] 2
} -result {{via2 9 9 191 191}}

test wire-3.1 {a box just too small for via2 fails and paints nothing} -body {
    painted {wire::via via2 0 0 0.365 1}
} -result {1 {wire: via2 does not fit in 0 0 0.365 1} {}}

test wire-3.2 {a box just large enough for via2 takes it} -body {
    lindex [painted {wire::via via2 0 0 0.37 1}] 0
} -result 0

test wire-3.3 {a stack from met2 to met4 paints both vias and every metal} -body {
    lmap item [lindex [painted {wire::stack m2 m4 0 0 1 1}] 2] {lindex $item 0}
} -result {metal2 metal3 metal4 via2 via3}

test wire-3.4 {a stack downwards fails} -body {
    painted {wire::stack m4 m2 0 0 1 1}
} -result {1 {wire: no stack from m4 to m2} {}}

if {$own_magic} {
    namespace delete ::magic
}
cleanupTests
