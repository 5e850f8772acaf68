set kit_name [lindex $argv 0]
set out_dir [lindex $argv 1]
kit load $kit_name
source [file join $laccell_lib .. cells cdac_plan.tcl]
draw::cell cdac_unit

set unit [unitcap::draw 0 0 [dict create w $cdac::unit l $cdac::unit]]
set layers [dict get $unit layers]
draw::pin top [dict get $layers mesh] {*}[dict get $unit mesh_x] 1
draw::pin bot [dict get $layers tab] {*}[dict get $unit tab] 2
draw::write cdac_unit $out_dir [dict get $unit box]
