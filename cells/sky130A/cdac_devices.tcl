# SWITCH: name type source gate drain w l fingers
set switch_devices {
    XSN nfet     vrefn ng    out 2.9 0.15 1
    XGN nfet_lvt vcm   tg_ng out 7   0.15 5
    XGP pfet_lvt vcm   tg_pg out 7   0.35 1
    XSP pfet     vrefp pg    out 7   0.15 2
}

# DRIVER in row order: name type source gate drain w l fingers
set driver_devices {
    XDN1 nfet vss   en    en_b  0.42 0.15 1
    XDN2 nfet vss   en_b  en_d  0.42 0.8  1
    XAN1 nfet na    en    ref_b 1    0.15 1
    XAN2 nfet vss   en_d  na    1    0.15 1
    XRN1 nfet vss   ref_b ref   1    0.15 1
    XTN1 nfet vss   en    tg_ng 7    0.15 1
    XTN2 nfet vss   en_d  tg_ng 1    0.15 1
    XUN  nfet vss   tg_ng tg_pg 7    0.15 2
    XPN1 nfet np    ref   pg    7    0.15 1
    XPN2 nfet vss   sel   np    7    0.15 1
    XNN1 nfet vss   ref_b ng    3    0.15 1
    XNN2 nfet vss   sel   ng    1    0.15 1
    XDP1 pfet vdd   en    en_b  0.84 0.15 1
    XDP2 pfet vdd   en_b  en_d  0.84 0.15 1
    XAP1 pfet vdd   en    ref_b 1    0.15 1
    XAP2 pfet vdd   en_d  ref_b 1    0.15 1
    XRP1 pfet vdd   ref_b ref   2    0.15 1
    XTP1 pfet vdd   en    nt    7    0.15 2
    XTP2 pfet nt    en_d  tg_ng 7    0.15 2
    XUP1 pfet vdd   tg_ng tg_pg 7    0.15 1
    XPP1 pfet vdd   ref   pg    7    0.15 1
    XPP2 pfet vdd   sel   pg    1    0.15 1
    XNP1 pfet vdd   sel   nn    4    0.15 1
    XNP2 pfet nn    ref_b ng    4    0.15 1
}
