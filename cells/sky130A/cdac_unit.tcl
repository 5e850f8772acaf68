set kit_name [lindex $argv 0]
set out_dir [lindex $argv 1]
kit load $kit_name
source [file join $laccell_lib .. cells cdac_plan.tcl]
draw::cell cdac_unit

set unit [unitcap::draw 0 0 $cdac::unit $cdac::unit]
draw::pin top m4 {*}[dict get $unit mesh_x] 1
draw::pin bot m3 {*}[dict get $unit tab] 2
draw::write cdac_unit $out_dir [dict get $unit box]
