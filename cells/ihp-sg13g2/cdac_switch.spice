* Bottom-plate switch of one CDAC slice, gates driven by the group's cdac_driver

.subckt cdac_switch out vrefp vrefn vcm pg ng tg_ng tg_pg vdd vss

* SWITCH TO VREFP
XSP1 out pg vrefp vdd sg13_lv_pmos w=10u l=0.13u
XSP2 out pg vrefp vdd sg13_lv_pmos w=10u l=0.13u

* SWITCH TO VREFN
XSN1 out ng vrefn vss sg13_lv_nmos w=6u l=0.13u

* TRANSMISSION GATE TO VCM
* The kit has no low-threshold device. At mid-rail, slow and cold, the wide
* NMOS carries the path, and the end of the return from vrefp is its alone
* because the PMOS is then barely on. Eight fingers settle every group within
* the 20 ns sampling phase at ss_cold, after a mixed code too. Three PMOS
* fingers carry the start of that return, while the NMOS has only vdd/2 of
* gate drive.
XGN1 out tg_ng vcm vss sg13_lv_nmos w=10u l=0.13u
XGN2 out tg_ng vcm vss sg13_lv_nmos w=10u l=0.13u
XGN3 out tg_ng vcm vss sg13_lv_nmos w=10u l=0.13u
XGN4 out tg_ng vcm vss sg13_lv_nmos w=10u l=0.13u
XGN5 out tg_ng vcm vss sg13_lv_nmos w=10u l=0.13u
XGN6 out tg_ng vcm vss sg13_lv_nmos w=10u l=0.13u
XGN7 out tg_ng vcm vss sg13_lv_nmos w=10u l=0.13u
XGN8 out tg_ng vcm vss sg13_lv_nmos w=10u l=0.13u
XGP1 out tg_pg vcm vdd sg13_lv_pmos w=10u l=0.13u
XGP2 out tg_pg vcm vdd sg13_lv_pmos w=10u l=0.13u
XGP3 out tg_pg vcm vdd sg13_lv_pmos w=10u l=0.13u

* VCM CHARGE COMPENSATION
* Source and drain on vcm, switched the other way. At turn-off these take
* back from vcm the overlap and channel charge that the Vcm NMOS gives it.
* They are 39.6 um against 80 um, a little under half, because the PMOS
* fingers give vcm charge of the other sign. More width pulls the
* bbm_charge moves to vrefp further negative at every corner, and less
* pushes the moves to vrefn of ff_hot positive.
XCN1 vcm tg_pg vcm vss sg13_lv_nmos w=6.6u l=0.13u
XCN2 vcm tg_pg vcm vss sg13_lv_nmos w=6.6u l=0.13u
XCN3 vcm tg_pg vcm vss sg13_lv_nmos w=6.6u l=0.13u
XCN4 vcm tg_pg vcm vss sg13_lv_nmos w=6.6u l=0.13u
XCN5 vcm tg_pg vcm vss sg13_lv_nmos w=6.6u l=0.13u
XCN6 vcm tg_pg vcm vss sg13_lv_nmos w=6.6u l=0.13u
.ends cdac_switch
