package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib kit.tcl]
source [file join $root lib draw.tcl]
source [file join $root lib mos.tcl]
source [file join $root lib unitcap.tcl]

# Primitives whose numbers must all come from the kit table
set primitives [lmap name {draw mos tap route unitcap} {file join $root lib $name.tcl}]

proc code_lines {path} {
    set lines {}
    set number 0
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        incr number
        if {[regexp {^\s*#} $line]} continue
        lappend lines $number $line
    }
    close $handle
    return $lines
}

# Numeric literals other than halves and small counts
proc numbers {text} {
    set found {}
    foreach {match value} [regexp -all -inline {(?:^|[^A-Za-z_.0-9])([0-9]*\.[0-9]+|[5-9]|[0-9]{2,})(?![0-9A-Za-z_])} $text] {
        lappend found $value
    }
    return $found
}

# LOADING
test kit-1.0 {an unknown kit fails with its name and the known kits} -body {
    kit load nokit
} -returnCodes error -match glob -result "kit load: no table for kit 'nokit' (known: *sky130A*)"

test kit-1.1 {a value asked for before any kit is loaded fails} -setup {
    set ::kit::current ""
} -body {
    kit get rule.m1.width
} -returnCodes error -result "kit get rule.m1.width: no kit loaded"

test kit-1.2 {sky130A loads and gives a rule} -body {
    kit load sky130A
    kit get rule.m1.width
} -result 0.14

test kit-1.3 {a missing key names the kit and the key} -setup {
    kit load sky130A
} -body {
    kit get rule.m1.nothing
} -returnCodes error -result "kit sky130A: no value for 'rule.m1.nothing'"

test kit-1.4 {an unknown subcommand fails} -body {
    kit unload
} -returnCodes error -match glob -result "kit: unknown command 'unload'*"

test kit-1.5 {a table that defines nothing fails} -setup {
    set empty [file join $::kit::dir empty_for_test.tcl]
    close [open $empty w]
} -body {
    kit load empty_for_test
} -cleanup {
    file delete $empty
} -returnCodes error -result "kit load: table for kit 'empty_for_test' defines nothing"

# EVERY KEY THE PRIMITIVES ASK FOR
test kit-2.0 {each literal key used in lib/ and cells/ exists in the sky130A table} -setup {
    kit load sky130A
} -body {
    set missing {}
    foreach path [concat [glob [file join $root lib *.tcl]] [glob [file join $root cells sky130A *.tcl]]] {
        foreach {number line} [code_lines $path] {
            foreach {match key} [regexp -all -inline {kit get ([A-Za-z0-9_.]+)} $line] {
                # keys completed at run time, such as layer.$layer, are left out
                if {[string index $key end] ne "." && ![kit has $key]} {
                    lappend missing "[file tail $path]:$number $key"
                }
            }
        }
    }
    set missing
} -result {}

test kit-2.1 {the primitives hold no number of their own} -body {
    set found {}
    foreach path $primitives {
        foreach {number line} [code_lines $path] {
            # halves, counts up to four and the default argument braces are not rules
            regsub -all {\$[A-Za-z_:]+|[A-Za-z_]+[0-9]+|/ 2\.0} $line {} stripped
            foreach value [numbers $stripped] {
                lappend found "[file tail $path]:$number $value"
            }
        }
    }
    set found
} -result {}

test kit-2.2 {the number scan catches a rule value written into a primitive} -body {
    set line {    set space [expr {$x + 0.14 + 7}]}
    regsub -all {\$[A-Za-z_:]+|[A-Za-z_]+[0-9]+|/ 2\.0} $line {} stripped
    numbers $stripped
} -result {0.14 7}

# TRANSISTOR LIMITS
test mos-1.0 {the shortest nfet_01v8_lvt is accepted} -setup {kit load sky130A} -body {
    dict get [mos::geometry nfet_lvt {w 0.42 l 0.15 fingers 1}] length
} -match glob -result *

test mos-1.1 {a gate one grid step shorter than the minimum fails} -setup {kit load sky130A} -body {
    mos::geometry pfet_lvt {w 1.0 l 0.345 fingers 1}
} -returnCodes error -result "mos: l = 0.345 is below the minimum 0.35 of pfet_lvt"

test mos-1.2 {a finger one grid step narrower than the minimum fails} -setup {kit load sky130A} -body {
    mos::geometry nfet {w 0.415 l 0.15 fingers 1}
} -returnCodes error -result "mos: w = 0.415 is below the minimum 0.42 of nfet"

test mos-1.3 {zero fingers fail} -setup {kit load sky130A} -body {
    mos::geometry nfet {w 1.0 l 0.15 fingers 0}
} -returnCodes error -result "mos: fingers must be a whole number of 1 or more, not '0'"

test mos-1.4 {a fractional finger count fails} -setup {kit load sky130A} -body {
    mos::geometry nfet {w 1.0 l 0.15 fingers 2.5}
} -returnCodes error -result "mos: fingers must be a whole number of 1 or more, not '2.5'"

test mos-1.5 {an unknown device type fails} -setup {kit load sky130A} -body {
    mos::geometry nfet_hv {w 1.0 l 0.15 fingers 1}
} -returnCodes error -result "kit sky130A: no value for 'device.nfet_hv'"

test mos-1.6 {diffusion length of a two-finger nfet from the rules} -setup {kit load sky130A} -body {
    # ends: 0.04 + 0.17 + 0.055 = 0.265 each; two gates of 0.15; one inner
    # source or drain of 0.17 + 2 x 0.055 = 0.28; 0.53 + 0.30 + 0.28 = 1.11
    format %.3f [dict get [mos::geometry nfet {w 1.0 l 0.15 fingers 2}] length]
} -result 1.110

# UNIT CAPACITOR LIMITS
test unitcap-1.0 {a plate one grid step under the MiM minimum width fails} -setup {kit load sky130A} -body {
    unitcap::draw 0 0 {w 0.995 l 4.0}
} -returnCodes error -result "unitcap: 0.995 x 4.0 um is below the minimum MiM width 1.0"

test unitcap-1.1 {a unit too large for the pitch fails} -setup {kit load sky130A} -body {
    unitcap::draw 0 0 {w 7.4 l 4.0}
} -returnCodes error -result "unitcap: a 7.4 x 4.0 um unit does not fit a 9.0 um pitch"

test unitcap-1.2 {the largest unit that leaves the space to unrelated bottom plate metal fits, one grid step more does not} -setup {kit load sky130A} -body {
    # 9.0 - 2 x 0.14 - 1.34 = 7.38 um across
    catch {unitcap::draw 0 0 {w 7.385 l 4.0}} past
    # without Magic the fitting unit gets as far as its first paint call
    catch {unitcap::draw 0 0 {w 7.38 l 4.0}} fits
    list [string match "*does not fit*" $past] [string match "*does not fit*" $fits]
} -result {1 0}

cleanupTests
