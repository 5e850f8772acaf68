set kit_name [lindex $argv 0]
set out_dir [lindex $argv 1]
kit load $kit_name
source [file join $laccell_lib .. cells cdac_plan.tcl]
source [file join $laccell_lib .. cells $kit_name cdac_devices.tcl]
draw::cell cdac_driver

set buses {en sel pg ng tg_ng tg_pg vss vdd}
set ports {en sel pg ng tg_ng tg_pg vdd vss}

set cell [row::draw $driver_devices $buses $ports [dict create height [cdac::cell_height]]]
draw::write cdac_driver $out_dir [dict get $cell box]
