# SWITCH: name type source gate drain w l fingers
# The kit has no low-threshold device, so the Vcm gate is a wide NMOS, which
# carries the path at mid-rail when slow and cold. Eight fingers finish the
# return to vcm within the 20 ns sampling phase at ss_cold, also after a
# mixed code, where seven left the plates short of vcm and turned codes one
# LSB low. XCN, on vcm at both ends and switched the other way, takes back
# the charge that XGN gives vcm as it turns off, sized against bbm_charge at
# ss_cold and ff_hot.
set switch_devices {
    XSN nfet vrefn ng    out 6  0.13 1
    XGN nfet vcm   tg_ng out 10 0.13 8
    XGP pfet vcm   tg_pg out 10 0.13 3
    XCN nfet vcm   tg_pg vcm 6.6 0.13 6
    XSP pfet vrefp pg    out 10 0.13 2
}

# DRIVER in row order: name type source gate drain w l fingers
set driver_devices {
    XDN1 nfet vss   en    en_b  0.42 0.13 1
    XDN2 nfet vss   en_b  en_d  0.42 0.8  1
    XAN1 nfet na    en    ref_b 1    0.13 1
    XAN2 nfet vss   en_d  na    1    0.13 1
    XRN1 nfet vss   ref_b ref   1    0.13 1
    XTN1 nfet vss   en    tg_ng 10   0.13 1
    XTN2 nfet vss   en_d  tg_ng 1    0.13 1
    XUN  nfet vss   tg_ng tg_pg 10   0.13 2
    XPN1 nfet np    ref   pg    10   0.13 1
    XPN2 nfet vss   sel   np    10   0.13 1
    XNN1 nfet vss   ref_b ng    4    0.13 1
    XNN2 nfet vss   sel   ng    1    0.13 1
    XDP1 pfet vdd   en    en_b  0.84 0.13 1
    XDP2 pfet vdd   en_b  en_d  0.84 0.13 1
    XAP1 pfet vdd   en    ref_b 1    0.13 1
    XAP2 pfet vdd   en_d  ref_b 1    0.13 1
    XRP1 pfet vdd   ref_b ref   2    0.13 1
    XTP1 pfet vdd   en    nt    10   0.13 2
    XTP2 pfet nt    en_d  tg_ng 10   0.13 2
    XUP1 pfet vdd   tg_ng tg_pg 10   0.13 1
    XPP1 pfet vdd   ref   pg    10   0.13 1
    XPP2 pfet vdd   sel   pg    1    0.13 1
    XNP1 pfet vdd   sel   nn    6    0.13 1
    XNP2 pfet nn    ref_b ng    6    0.13 1
}
