* Bottom-plate switch of one CDAC slice, gates driven by the group's cdac_driver

.subckt cdac_switch out vrefp vrefn vcm pg ng tg_ng tg_pg vdd vss

* SWITCH TO VREFP
XSP1 out pg vrefp vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15
XSP2 out pg vrefp vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15

* SWITCH TO VREFN
XSN1 out ng vrefn vss sky130_fd_pr__nfet_01v8 w=2.9 l=0.15

* TRANSMISSION GATE TO VCM
XGN1 out tg_ng vcm vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15
XGN2 out tg_ng vcm vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15
XGN3 out tg_ng vcm vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15
XGN4 out tg_ng vcm vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15
XGN5 out tg_ng vcm vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15
XGP1 out tg_pg vcm vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
.ends cdac_switch
