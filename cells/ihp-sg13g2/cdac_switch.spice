* Bottom-plate switch of one CDAC slice, gates driven by the group's cdac_driver

.subckt cdac_switch out vrefp vrefn vcm pg ng tg_ng tg_pg vdd vss

* SWITCH TO VREFP
XSP1 out pg vrefp vdd sg13_lv_pmos w=10u l=0.13u
XSP2 out pg vrefp vdd sg13_lv_pmos w=10u l=0.13u

* SWITCH TO VREFN
XSN1 out ng vrefn vss sg13_lv_nmos w=6u l=0.13u

* TRANSMISSION GATE TO VCM
* The kit has no low-threshold device. At mid-rail, slow and cold, the PMOS
* is nearly off and the wide NMOS carries the path.
XGN1 out tg_ng vcm vss sg13_lv_nmos w=10u l=0.13u
XGN2 out tg_ng vcm vss sg13_lv_nmos w=10u l=0.13u
XGN3 out tg_ng vcm vss sg13_lv_nmos w=10u l=0.13u
XGN4 out tg_ng vcm vss sg13_lv_nmos w=10u l=0.13u
XGN5 out tg_ng vcm vss sg13_lv_nmos w=10u l=0.13u
XGP1 out tg_pg vcm vdd sg13_lv_pmos w=10u l=0.13u
.ends cdac_switch
