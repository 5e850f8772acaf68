package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {kit draw mos tap route row} {
    source [file join $root lib $part.tcl]
}
kit load sky130A

# MAGIC STAND-INS
# The stand-ins record each paint call and are removed at the end of the
# file, so that the whole row can be placed in plain tclsh.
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

set grid [kit get grid]
set table {
    XN nfet vss a y 1.0 0.15 1
    XP pfet vdd a y 2.0 0.15 2
}
set buses {a y vss vdd}
set ports {a y vdd vss}

# TABLE LINES
test row-1.0 {a table of one NMOS and one PMOS is drawn} -body {
    lrange [painted {row::draw $table $buses $ports}] 0 0
} -result 0

test row-1.1 {a device line one field short fails before anything is painted} -body {
    painted {row::draw "XN nfet vss a y 1.0 0.15" $buses $ports}
} -result {1 {row: device line 'XN nfet vss a y 1.0 0.15' needs 8 fields: name type source gate drain w l fingers} 0}

test row-1.2 {a device line one field long fails} -body {
    painted {row::draw "XN nfet vss a y 1.0 0.15 1 1" $buses $ports}
} -result {1 {row: device line 'XN nfet vss a y 1.0 0.15 1 1' needs 8 fields: name type source gate drain w l fingers} 0}

test row-1.3 {a line with an open brace fails} -body {
    painted {row::draw "XN nfet vss a y \{1.0 0.15 1" $buses $ports}
} -result [list 1 "row: device line 'XN nfet vss a y \{1.0 0.15 1' needs 8 fields: name type source gate drain w l fingers" 0]

test row-1.4 {an unknown type fails} -body {
    painted {row::draw "XN nfett vss a y 1.0 0.15 1" $buses $ports}
} -result {1 {row: device XN has type 'nfett', which is no transistor of kit sky130A} 0}

test row-1.5 {a kit device that is no transistor fails} -body {
    painted {row::draw "XC mim vss a y 1.0 0.15 1" $buses $ports}
} -result {1 {row: device XC has type 'mim', which is no transistor of kit sky130A} 0}

test row-1.6 {a word for the width fails} -body {
    painted {row::draw "XN nfet vss a y wide 0.15 1" $buses $ports}
} -result {1 {row: device XN has w = 'wide', which is not a number} 0}

test row-1.7 {a length with a leading zero fails} -body {
    painted {row::draw "XN nfet vss a y 1.0 015 1" $buses $ports}
} -result {1 {row: device XN has l = '015', which is not a number} 0}

test row-1.8 {no fingers fail} -body {
    painted {row::draw "XN nfet vss a y 1.0 0.15 0" $buses $ports}
} -result {1 {row: device XN has fingers = '0', which is not a whole number of 1 or more} 0}

test row-1.9 {a fractional finger count fails} -body {
    painted {row::draw "XN nfet vss a y 1.0 0.15 1.5" $buses $ports}
} -result {1 {row: device XN has fingers = '1.5', which is not a whole number of 1 or more} 0}

test row-1.10 {a device name given twice fails} -body {
    painted {row::draw "XN nfet vss a y 1.0 0.15 1\nXN pfet vdd a y 1.0 0.15 1" $buses $ports}
} -result {1 {row: device XN is given twice} 0}

test row-1.11 {a table of comments only fails} -body {
    painted {row::draw "\n# none\n" $buses $ports}
} -result {1 {row: the device table holds no device} 0}

test row-1.12 {a width below the minimum fails in mos} -body {
    lrange [painted {row::draw "XN nfet vss a y 0.415 0.15 1" $buses $ports}] 0 1
} -result {1 {mos: w = 0.415 is below the minimum 0.42 of nfet}}

# NETS
test row-2.0 {a port net of a device missing from the buses fails} -body {
    painted {row::draw $table {a vss vdd} $ports}
} -result {1 {row: net y of XN is a port but not among the buses 'a vss vdd'} 0}

test row-2.1 {a port on no device and not a bus fails} -body {
    painted {row::draw $table $buses {a y b vdd vss}}
} -result {1 {row: port b is not among the buses 'a y vss vdd'} 0}

test row-2.2 {the ptap net missing from the buses fails} -body {
    painted {row::draw $table {a y vdd} {a y vdd}}
} -result {1 {row: tap net vss is not among the buses 'a y vdd'} 0}

test row-2.3 {the ntap net missing from the buses fails} -body {
    painted {row::draw $table {a y vss} {a y vss}}
} -result {1 {row: tap net vdd is not among the buses 'a y vss'} 0}

test row-2.4 {no well tap net is needed without PMOS} -body {
    lrange [painted {row::draw "XN nfet vss a y 1.0 0.15 1" {a y vss} {a y vss}}] 0 0
} -result 0

test row-2.5 {no substrate tap net is needed without NMOS} -body {
    lrange [painted {row::draw "XP pfet vdd a y 1.0 0.15 1" {a y vdd} {a y vdd}}] 0 0
} -result 0

test row-2.6 {a bus given twice fails} -body {
    painted {row::draw $table {a y vss vdd a} $ports}
} -result {1 {row: a bus is given twice in 'a y vss vdd a'} 0}

test row-2.7 {other tap nets are taken from the options} -body {
    painted {row::draw $table {a y gnd vpwr} {a y} {ptap gnd ntap vdd}}
} -result {1 {row: tap net vdd is not among the buses 'a y gnd vpwr'} 0}

test row-2.8 {an internal net gets a track of its own span} -body {
    set cell [row::draw "XN nfet vss a m 1.0 0.15 1\nXP pfet vdd m y 1.0 0.15 1" $buses $ports]
    lassign [dict get $cell tracks m] x0 y0 x1 y1
    lassign [dict get $cell box] bx0 by0 bx1 by1
    list [expr {$x0 > $bx0}] [expr {$x1 < $bx1}] [expr {$y1 < [lindex [dict get $cell tracks a] 1]}]
} -result {1 1 1}

# PORTS AND HEIGHT
test row-3.0 {every port is a track across the whole cell} -body {
    set cell [row::draw $table $buses $ports]
    lassign [dict get $cell box] bx0 by0 bx1 by1
    lmap port $ports {
        lassign [dict get $cell tracks $port] x0 y0 x1 y1
        expr {$x0 == $bx0 && $x1 == $bx1 ? [continue] : $port}
    }
} -result {}

test row-3.1 {the buses are stacked in the order given, the last on top} -body {
    set cell [row::draw $table $buses $ports]
    set order [lsort -real -index 1 [lmap bus $buses {list $bus [lindex [dict get $cell tracks $bus] 1]}]]
    lmap item $order {lindex $item 0}
} -result {a y vss vdd}

test row-3.2 {the taller row sets the height, in both orders} -body {
    set tall_n [row::draw "XN nfet vss a y 4.0 0.15 1\nXP pfet vdd a y 1.0 0.15 1" $buses $ports]
    set tall_p [row::draw "XN nfet vss a y 1.0 0.15 1\nXP pfet vdd a y 4.0 0.15 1" $buses $ports]
    set short [row::draw "XN nfet vss a y 1.0 0.15 1\nXP pfet vdd a y 1.0 0.15 1" $buses $ports]
    list [expr {abs([dict get $tall_n height] - [dict get $tall_p height]) < 1e-9}] \
        [format %.3f [expr {[dict get $tall_n height] - [dict get $short height]}]]
} -result {1 3.000}

set natural [dict get [row::draw $table $buses $ports] natural]

test row-3.3 {a fixed height equal to the natural one is drawn} -body {
    set cell [row::draw $table $buses $ports [dict create height $natural]]
    format %.3f [dict get $cell height]
} -result [format %.3f $natural]

test row-3.4 {a fixed height one grid step below the natural one fails} -body {
    set low [format %.6g [expr {$natural - $grid}]]
    lrange [painted {row::draw $table $buses $ports [dict create height $low]}] 0 1
} -result [list 1 "row: the cell needs [format %.3f $natural] um of height, more than the [format %.6g [expr {$natural - $grid}]] um given"]

test row-3.5 {a taller fixed height lifts the channel to the top of the cell} -body {
    set low [row::draw $table $buses $ports]
    set high [row::draw $table $buses $ports [dict create height [expr {$natural + 2.0}]]]
    list [format %.3f [expr {[lindex [dict get $high tracks vdd] 1] - [lindex [dict get $low tracks vdd] 1]}]] \
        [format %.3f [expr {[lindex [dict get $high box] 3] - [lindex [dict get $high tracks vdd] 3]}]]
} -result [list 2.000 [format %.3f [expr {[kit get rule.m2.space] / 2.0}]]]

test row-3.6 {a word for the height fails} -body {
    painted {row::draw $table $buses $ports {height tall}}
} -result {1 {row: height 'tall' is not a positive number} 0}

test row-3.7 {an unknown option fails} -body {
    painted {row::draw $table $buses $ports {width 3}}
} -result {1 {row: unknown option 'width' (ptap, ntap, height)} 0}

test row-3.8 {an option without a value fails} -body {
    painted {row::draw $table $buses $ports {height}}
} -result {1 {row: options come in pairs of key and value, not 'height'} 0}

# GATE CONTACT CLEARANCE
# The first metal of the gate stub against the source and drain metal to its
# left, in internal units, with the stand-ins recording each painted box.
testConstraint standins $own_magic

proc gate_clearance {type fingers} {
    set ::magic::rects {}
    rename ::magic::box ::magic::box_plain
    rename ::magic::paint ::magic::paint_plain
    proc ::magic::box {values args} {variable last $args}
    proc ::magic::paint {type} {variable last; variable rects; lappend rects [list $type {*}$last]}
    try {
        mos::draw $type 0 0 [dict create w [kit get style.mos.finger_max] fingers $fingers]
    } finally {
        rename ::magic::box {}
        rename ::magic::paint {}
        rename ::magic::box_plain ::magic::box
        rename ::magic::paint_plain ::magic::paint
    }
    set poly_contact [kit get layer.[dict get [kit get device.$type] poly_contact]]
    set metal [kit get layer.[kit metal 1]]
    set contact [lsearch -inline -index 0 $::magic::rects $poly_contact]
    set centre [expr {([lindex $contact 1] + [lindex $contact 3]) / 2.0}]
    return [metal_gap [lmap rect $::magic::rects {expr {[lindex $rect 0] eq $metal ? [lrange $rect 1 end] : [continue]}}] $centre]
}

# Least space from the metal box over x = centre to a box wholly left of it
# that it faces
proc metal_gap {rects centre} {
    set stub [lmap rect $rects {expr {[lindex $rect 0] <= $centre && [lindex $rect 2] >= $centre ? $rect : [continue]}}]
    if {[llength $stub] != 1} {
        error "no single metal box over the gate contact: $stub"
    }
    lassign [lindex $stub 0] sx0 sy0 sx1 sy1
    set gap Inf
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        if {$x1 <= $sx0 && $y0 < $sy1 && $y1 > $sy0} {
            set gap [expr {min($gap, $sx0 - $x1)}]
        }
    }
    return $gap
}

test row-4.0 {the gate stub keeps the first metal's space on every kit, type and finger count} -constraints standins -body {
    set short {}
    foreach name {sky130A ihp-sg13g2} {
        kit load $name
        set space [draw::internal [kit get rule.[kit metal 1].space]]
        foreach type {nfet pfet} {
            foreach fingers {1 2 3} {
                set gap [gate_clearance $type $fingers]
                if {$gap < $space} {
                    lappend short "$name $type $fingers: $gap < $space"
                }
            }
        }
    }
    kit load sky130A
    set short
} -result {}

test row-4.1 {the gap is taken to the nearest facing box, in both orders} -body {
    list [metal_gap {{0 0 10 50} {30 0 40 50} {100 0 126 60}} 113] \
        [metal_gap {{30 0 40 50} {0 0 10 50} {100 0 126 60}} 113] \
        [metal_gap {{0 0 10 50} {100 60 126 90}} 113]
} -result {60 60 Inf}

test row-4.2 {a gate contact with no metal over it fails} -body {
    metal_gap {{0 0 10 50}} 113
} -returnCodes error -result {no single metal box over the gate contact: }

if {$own_magic} {
    namespace delete ::magic
}

cleanupTests
