set kit_name [lindex $argv 0]
set out_dir [lindex $argv 1]
kit load $kit_name
source [file join $laccell_lib .. cells cdac_plan.tcl]
draw::cell cdac_switch

# DEVICES: name type source gate drain w l fingers
set devices {
    XSN nfet     vrefn ng    out 2.9 0.15 1
    XGN nfet_lvt vcm   tg_ng out 7   0.15 5
    XGP pfet_lvt vcm   tg_pg out 7   0.35 1
    XSP pfet     vrefp pg    out 7   0.15 2
}
set buses {vcm vrefn out vrefp pg ng tg_ng tg_pg vss vdd}
set ports {out vrefp vrefn vcm pg ng tg_ng tg_pg vdd vss}

set cell [row::draw $devices $buses $ports [dict create height [cdac::cell_height]]]
draw::write cdac_switch $out_dir [dict get $cell box]
