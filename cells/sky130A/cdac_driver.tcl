set kit_name [lindex $argv 0]
set out_dir [lindex $argv 1]
kit load $kit_name
source [file join $laccell_lib .. cells cdac_plan.tcl]
draw::cell cdac_driver

# DEVICES in row order: name type source gate drain w l fingers
set devices {
    XDN1 nfet vss   en    d1    0.65 0.15 1
    XDN2 nfet vss   d1    en_d  0.65 0.15 1
    XAN1 nfet na    en    ref_b 2.0  0.15 1
    XAN2 nfet vss   en_d  na    2.0  0.15 1
    XRN1 nfet vss   ref_b ref   2.0  0.15 1
    XON1 nfet vss   en    tg_on 1.5  0.15 1
    XON2 nfet vss   en_d  tg_on 1.5  0.15 1
    XTN1 nfet vss   tg_on tg_pg 2.0  0.15 1
    XTN2 nfet vss   tg_pg tg_ng 3.0  0.15 1
    XPN1 nfet np    ref   pg    3.0  0.15 1
    XPN2 nfet vss   sel   np    3.0  0.15 1
    XNN1 nfet vss   ref_b ng    1.5  0.15 1
    XNN2 nfet vss   sel   ng    1.5  0.15 1
    XDP1 pfet vdd   en    d1    1.3  0.15 1
    XDP2 pfet vdd   d1    en_d  1.3  0.15 1
    XAP1 pfet vdd   en    ref_b 2.0  0.15 1
    XAP2 pfet vdd   en_d  ref_b 2.0  0.15 1
    XRP1 pfet vdd   ref_b ref   4.0  0.15 1
    XOP1 pfet vdd   en    no    5.0  0.15 1
    XOP2 pfet no    en_d  tg_on 5.0  0.15 1
    XTP1 pfet vdd   tg_on tg_pg 4.0  0.15 1
    XTP2 pfet vdd   tg_pg tg_ng 5.0  0.15 1
    XPP1 pfet vdd   ref   pg    3.0  0.15 1
    XPP2 pfet vdd   sel   pg    3.0  0.15 1
    XNP1 pfet vdd   ref_b nn    5.0  0.15 1
    XNP2 pfet nn    sel   ng    5.0  0.15 1
}
set buses {en sel pg ng tg_ng tg_pg vss vdd}
set ports {en sel pg ng tg_ng tg_pg vdd vss}

set cell [row::draw $devices $buses $ports -height $cdac::cell_height]
draw::write cdac_driver $out_dir [dict get $cell box]
