# Types out cells/<kit>/cdac_array.spice from the design weight set, or the
# file given. make netlists writes build/<kit>/cdac_array.spice, which
# sign-off compares with the committed one.
# Run from anywhere: tclsh cells/cdac_array_spice.tcl KIT ?OUTPUT?

set root [file dirname [file dirname [file normalize [info script]]]]
if {$argc < 1 || $argc > 2} {
    puts stderr "usage: tclsh cells/cdac_array_spice.tcl KIT ?OUTPUT?"
    exit 1
}
source [file join $root lib kit.tcl]
source [file join $root lib caparray.tcl]
source [file join $root cells cdac_plan.tcl]
kit load [lindex $argv 0]
set here [file join $root cells [kit name]]

set nets [cdac::nets]
set names [lsort -dictionary -unique [dict values $nets]]
set counts [dict create]
dict for {cell net} $nets {
    dict incr counts $net
}
set dummies [expr {2 * ($cdac::rows + 2) + 2 * $cdac::cols}]
set side [format %g $cdac::unit][kit get spice.length_unit]
set device "[kit get device.mim.model] w=$side l=$side"

set path [expr {$argc > 1 ? [lindex $argv 1] : [file join $here cdac_array.spice]}]
set out [open $path w]
puts $out "* CDAC capacitor array, generated for [kit name] by cells/cdac_array_spice.tcl from weights/sets/g10m12.tcl"
puts $out ""
puts $out ".subckt cdac_array top [join $names] vss"
foreach net $names {
    puts $out ""
    puts $out "* $net, [dict get $counts $net] units"
    for {set i 1} {$i <= [dict get $counts $net]} {incr i} {
        puts $out "XC${net}_$i top $net $device"
    }
}
puts $out ""
puts $out "* dummy ring, both plates on vss"
for {set i 1} {$i <= $dummies} {incr i} {
    puts $out "XD$i vss vss $device"
}
puts $out ".ends cdac_array"
close $out
