lappend auto_path [file dirname [file normalize [info script]]]
package require weights

if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh weights/linearity.tcl WEIGHTS ?SETFILE?"
    exit 2
}
lassign $argv path setfile

if {[catch {
    if {$setfile eq ""} {
        set design [weights::design]
    } else {
        set design [weights::load $setfile]
    }
    set p [dict get $design p]
    set W [weights::read_weights $path]
    if {[llength $W] != [llength $p]} {
        weights::fail "$path: [llength $W] weights, the set has [llength $p] steps"
    }
    set result [weights::linearity $W $p]
} message]} {
    puts stderr "linearity: $message"
    exit 1
}

foreach key {dnl_lsb dnl_exact_lsb inl_lsb} {
    puts [format "%s = %.6f" $key [dict get $result $key]]
}
puts "dnl_met = [weights::met [dict get $result dnl_lsb] [dict get $result dnl_exact_lsb]]"
