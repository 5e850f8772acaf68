set kit_name [lindex $argv 0]
set out_dir [lindex $argv 1]
kit load $kit_name
source [file join $laccell_lib .. cells cdac_plan.tcl]
draw::cell cdac_array

set array [caparray::draw [cdac::nets] $cdac::rows $cdac::cols 0 0 $cdac::unit $cdac::unit]

# PORTS in the schematic's order
set pins [dict get $array pins]
set index 0
draw::pin top m5 {*}[dict get $pins top] [incr index]
foreach net [dict get $array nets] {
    draw::pin $net m3 {*}[dict get $pins $net] [incr index]
}
draw::pin vss m1 {*}[dict get $pins vss] [incr index]
draw::write cdac_array $out_dir
