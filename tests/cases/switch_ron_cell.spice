* Bottom-plate switch of one CDAC slice, sized for 64 units, with break-before-make drivers

.subckt cdac_switch out vrefp vrefn vcm en sel vdd vss

* DELAY CHAIN en -> en_d
XDN1 d1 en vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XDP1 d1 en vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
XDN2 en_d d1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XDP2 en_d d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15

* REFERENCE ENABLE ref = en and en_d
XAN1 ref_b en na vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XAN2 na en_d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XAP1 ref_b en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XAP2 ref_b en_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XRN1 ref ref_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XRP1 ref ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15

* VCM ENABLE tg_on = not (en or en_d)
XON1 tg_on en vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
XON2 tg_on en_d vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
XOP1 no en vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15
XOP2 tg_on en_d no vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15

* TRANSMISSION GATE DRIVERS
XTN1 tg_pg tg_on vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XTP1 tg_pg tg_on vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
XTN2 tg_ng tg_pg vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
XTP2 tg_ng tg_pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15

* VREFP DRIVER pg = not (ref and sel)
XPN1 pg ref np vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
XPN2 np sel vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
XPP1 pg ref vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
XPP2 pg sel vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15

* VREFN DRIVER ng = not (ref_b or sel)
XNN1 ng ref_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
XNN2 ng sel vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
XNP1 nn ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15
XNP2 ng sel nn vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15

* SWITCH TO VREFP, 4 fingers
XSP1 out pg vrefp vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15
XSP2 out pg vrefp vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15
XSP3 out pg vrefp vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15
XSP4 out pg vrefp vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15

* SWITCH TO VREFN, 2 fingers
XSN1 out ng vrefn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
XSN2 out ng vrefn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15

* TRANSMISSION GATE TO VCM, 6 n fingers and 4 p fingers
XGN1 out tg_ng vcm vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XGN2 out tg_ng vcm vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XGN3 out tg_ng vcm vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XGN4 out tg_ng vcm vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XGN5 out tg_ng vcm vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XGN6 out tg_ng vcm vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XGP1 out tg_pg vcm vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
XGP2 out tg_pg vcm vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
XGP3 out tg_pg vcm vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
XGP4 out tg_pg vcm vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
.ends cdac_switch
