lappend auto_path [file dirname [file normalize [info script]]]
package require weights

if {[llength $argv] == 0} {
    puts stderr "usage: tclsh weights/check.tcl SETFILE ..."
    exit 2
}

set failed 0
foreach path $argv {
    if {[catch {weights::check [weights::read $path]} messages]} {
        puts "FAIL $messages"
        incr failed
    } elseif {[llength $messages]} {
        foreach message $messages {
            puts "FAIL $path: $message"
        }
        incr failed
    } else {
        puts "PASS $path"
    }
}
exit [expr {$failed > 0}]
