set kit_name [lindex $argv 0]
set out_dir [lindex $argv 1]
kit load $kit_name
source [file join $laccell_lib .. cells cdac_plan.tcl]
draw::cell cdac_array

set array [caparray::draw [cdac::nets] $cdac::rows $cdac::cols [dict create w $cdac::unit l $cdac::unit]]

# PORTS in the schematic's order
set pins [dict get $array pins]
set index 0
foreach net [concat top [dict get $array nets] vss] {
    draw::pin $net {*}[dict get $pins $net] [incr index]
}
draw::write cdac_array $out_dir
