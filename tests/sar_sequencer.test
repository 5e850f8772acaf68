package require tcltest 2.5
namespace import ::tcltest::*

set ::sar_sequencer_test_globals [info globals]
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches codes.tcl]

namespace eval ::sar_sequencer_test {
    variable root $::root
    variable rundir [file join $root build tests sar_sequencer]
    variable p [dict get [weights::design] p]
}

# Compiles the sequencer with its testbench, converts the inputs with the
# gain and weights given and returns the decision lists, the summary line
# and the violation lines.
# A missing iverilog or vvp fails the test, as does any line that the
# testbench does not print for a conversion.
proc ::sar_sequencer_test::run {name gain W inputs {source ""}} {
    variable root
    variable rundir
    set folder [file join $rundir $name]
    file delete -force $folder
    file mkdir $folder
    if {$source eq ""} {
        set source [file join $root benches sar_sequencer.v]
    }
    set file [open [file join $folder inputs.txt] w]
    puts $file $gain
    puts $file [join $W]
    puts $file [join $inputs \n]
    close $file
    exec iverilog -g2012 -o [file join $folder tb] $source [file join $root tests cases sar_sequencer_tb.v]
    set text [exec vvp -n [file join $folder tb] +inputs=[file join $folder inputs.txt]]
    set decisions {}
    set summary ""
    set violations {}
    foreach line [split $text \n] {
        if {[regexp {^conversion (\d+) decisions ([01]{12})$} $line -> i bits]} {
            if {$i != [llength $decisions]} {
                error "conversion $i out of order"
            }
            lappend decisions [split $bits ""]
        } elseif {[regexp {^conversions \d+ steps \d+ violations \d+$} $line]} {
            set summary $line
        } elseif {[string match violation* $line]} {
            lappend violations $line
        } elseif {![string match *\$finish* $line]} {
            error "unexpected line from the testbench: '$line'"
        }
    }
    list $decisions $summary $violations
}

proc ::sar_sequencer_test::centres {gain} {
    set inputs {}
    for {set code 0} {$code <= 1023} {incr code} {
        lappend inputs [format %.6f [::codes::centre $code $gain]]
    }
    return $inputs
}

# Every code centre of the design loop, without and with a parasitic, comes
# back as its own code, each conversion taking exactly twelve steps.
foreach gain {1.0 0.97} {
    test sar-sequencer-centres-$gain "every code centre converts to its code at g = $gain" -body {
        set inputs [::sar_sequencer_test::centres $gain]
        lassign [::sar_sequencer_test::run centres_$gain $gain $::sar_sequencer_test::p $inputs] decisions summary violations
        set wrong {}
        foreach list $decisions code [::codes::range 1024] {
            set code [expr {$code - 1}]
            if {[::codes::decode $list $::sar_sequencer_test::p] != $code} {
                lappend wrong $code
            }
        }
        list [llength $decisions] $wrong $summary
    } -result {1024 {} {conversions 1024 steps 12288 violations 0}}
}

# With W(2) = 250 and W(3) = 110 the weights no longer sum as designed. The
# decisions must be those of the behavioural loop with the same weights,
# input by input.
test sar-sequencer-loop {the decisions follow the behavioural loop with non-design weights} -body {
    set W {512 250 110 65 37 21 13 7 4 2 2 1}
    set gain 0.98
    set inputs {}
    for {set x -3.25} {$x < 1030} {set x [expr {$x + 7.75}]} {
        lappend inputs $x
    }
    lassign [::sar_sequencer_test::run loop $gain $W $inputs] decisions summary violations
    set steps [lmap weight [lrange $W 1 end] {expr {$gain * $weight}}]
    set wrong {}
    foreach x $inputs list $decisions {
        set loop [weights::approximate $x [expr {1024 - $gain * [lindex $W 0]}] $steps $::sar_sequencer_test::p {}]
        if {[lindex $loop 1] ne $list} {
            lappend wrong $x
        }
    }
    list [llength $decisions] $wrong [lindex $summary 5]
} -result {134 {} 0}

# A sequencer that keeps the groups off vcm while sampling, clears sel
# together with en, or starts step 1 while sampling is caught by the
# testbench.
foreach {name from to first} {
    no_return {en <= 0;} {} {violation sampling with en 111111111111 at 140.10 ns}
    sel_cleared {en <= 0;} {en <= 0; sel <= 0;} {violation sel1 changed with en1 high at 140.00 ns}
    sample_late {sample <= 1'b0;} {sample <= (k == 1);} {violation en1 rose while sampling at 20.50 ns}
} {
    test sar-sequencer-$name "the testbench reports a sequencer with $name" -body {
        file mkdir $::sar_sequencer_test::rundir
        set copy [file join $::sar_sequencer_test::rundir $name.v]
        set file [open [file join $::sar_sequencer_test::root benches sar_sequencer.v]]
        set text [read $file]
        close $file
        if {[string first $from $text] < 0} {
            error "no '$from' in the sequencer"
        }
        set file [open $copy w]
        puts $file [string map [list $from $to] $text]
        close $file
        lassign [::sar_sequencer_test::run $name 1.0 $::sar_sequencer_test::p {0.5 1023.5} $copy] \
            decisions summary violations
        list [expr {[lindex $summary 5] > 0}] [lindex $violations 0]
    } -result [list 1 $first]
}

test sar-sequencer-no-file {the testbench stops without its inputs} -body {
    set folder [file join $::sar_sequencer_test::rundir no_file]
    file mkdir $folder
    exec iverilog -g2012 -o [file join $folder tb] [file join $::sar_sequencer_test::root benches sar_sequencer.v] \
        [file join $::sar_sequencer_test::root tests cases sar_sequencer_tb.v]
    exec vvp -n [file join $folder tb] +inputs=[file join $folder none.txt]
} -match glob -result {error: cannot open *none.txt*}

foreach name [info globals] {
    if {$name ni $::sar_sequencer_test_globals && $name ne "sar_sequencer_test_globals"} {
        unset ::$name
    }
}
unset ::sar_sequencer_test_globals
if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $::sar_sequencer_test::rundir
}

cleanupTests
