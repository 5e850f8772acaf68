package require Tcl 8.6
package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

tcltest::configure -testdir $here -tmpdir [file join $root build tests] -verbose {e}
file mkdir [file join $root build tests]
if {[llength $argv] > 0} {
    tcltest::configure -file $argv
}

# COUNT OUTCOMES
# tcltest::cleanupTests resets its counters when it reports, so each file's
# totals are taken from the hook below before they are cleared.
set passed 0
set failed 0
rename tcltest::cleanupTests tcltest::_cleanupTests
proc tcltest::cleanupTests {args} {
    incr ::passed $tcltest::numTests(Passed)
    incr ::failed $tcltest::numTests(Failed)
    incr ::failed $tcltest::numTests(Skipped)
    uplevel 1 [list tcltest::_cleanupTests {*}$args]
}

set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $argv] > 0} {
    set files [lmap f $files {expr {[file tail $f] in $argv ? $f : [continue]}}]
}
if {[llength $files] == 0} {
    puts stderr "no test files found"
    puts "0 passed, 1 failed"
    exit 1
}
foreach f $files {
    if {[catch {uplevel #0 [list source $f]} message]} {
        puts stderr "[file tail $f]: $message"
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
