* Bottom-plate switch of one CDAC slice, gates driven by the group's cdac_driver

.subckt cdac_switch out vrefp vrefn vcm pg ng tg_ng tg_pg vdd vss

* SWITCH TO VREFP
XSP1 out pg vrefp vdd sg13_lv_pmos w=10u l=0.13u
XSP2 out pg vrefp vdd sg13_lv_pmos w=10u l=0.13u

* SWITCH TO VREFN
XSN1 out ng vrefn vss sg13_lv_nmos w=6u l=0.13u

* TRANSMISSION GATE TO VCM
* The kit has no low-threshold device. At mid-rail, slow and cold, the wide
* NMOS carries the path. A slice coming back from vrefp leaves the NMOS
* with vdd/2 of gate drive, so three PMOS fingers carry the start of that
* return, which otherwise lasted beyond the 20 ns sampling phase.
XGN1 out tg_ng vcm vss sg13_lv_nmos w=10u l=0.13u
XGN2 out tg_ng vcm vss sg13_lv_nmos w=10u l=0.13u
XGN3 out tg_ng vcm vss sg13_lv_nmos w=10u l=0.13u
XGN4 out tg_ng vcm vss sg13_lv_nmos w=10u l=0.13u
XGN5 out tg_ng vcm vss sg13_lv_nmos w=10u l=0.13u
XGP1 out tg_pg vcm vdd sg13_lv_pmos w=10u l=0.13u
XGP2 out tg_pg vcm vdd sg13_lv_pmos w=10u l=0.13u
XGP3 out tg_pg vcm vdd sg13_lv_pmos w=10u l=0.13u

* VCM CHARGE COMPENSATION
* Source and drain on vcm, switched the other way. At turn-off these take
* back from vcm the overlap and channel charge that the Vcm NMOS gives it.
* They are 20 um against 50 um, a little under half, because the PMOS
* fingers give vcm charge of the other sign.
XCN1 vcm tg_pg vcm vss sg13_lv_nmos w=5u l=0.13u
XCN2 vcm tg_pg vcm vss sg13_lv_nmos w=5u l=0.13u
XCN3 vcm tg_pg vcm vss sg13_lv_nmos w=5u l=0.13u
XCN4 vcm tg_pg vcm vss sg13_lv_nmos w=5u l=0.13u
.ends cdac_switch
