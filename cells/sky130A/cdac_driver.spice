* Break-before-make logic and gate drivers of one CDAC group

.subckt cdac_driver en sel pg ng tg_ng tg_pg vdd vss

* DELAY
* en_d rises one short stage after en but falls late through the long NMOS.
* The late fall holds the Vcm gate off until the reference gates are off.
XDN1 en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XDP1 en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XDN2 en_d en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8
XDP2 en_d en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

* REFERENCE ENABLE
XAN1 ref_b en na vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XAN2 na en_d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XAP1 ref_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XAP2 ref_b en_d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XRN1 ref ref_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XRP1 ref ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15

* VCM NMOS GATE tg_ng = not (en or en_d)
* Only the en devices switch the gate off. XTN2 just holds it low while en_d
* falls, so it is small.
XTN1 tg_ng en vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15
XTN2 tg_ng en_d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XTP1 nt en vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15
XTP2 nt en vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15
XTP3 tg_ng en_d nt vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15
XTP4 tg_ng en_d nt vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15

* VCM PMOS GATE
* The pull-down is wide to bring the Vcm PMOS on early, which carries most of
* the return from vrefp.
XUN1 tg_pg tg_ng vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15
XUN2 tg_pg tg_ng vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15
XUP1 tg_pg tg_ng vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15

* VREFP GATE pg = not (ref and sel)
XPP1 pg ref vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15
XPP2 pg sel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPN1 pg ref np vss sky130_fd_pr__nfet_01v8 w=7 l=0.15
XPN2 np sel vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15

* VREFN GATE ng = not (ref_b or sel)
XNN1 ng ref_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
XNN2 ng sel vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XNP1 nn sel vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
XNP2 ng ref_b nn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
.ends cdac_driver
