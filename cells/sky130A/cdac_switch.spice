* Bottom-plate switch of one CDAC slice (provisional sizes)

.subckt cdac_switch out vrefp vrefn vcm pg ng tg_ng tg_pg vdd vss

* SWITCH TO VREFP, 3 fingers
XSP1 out pg vrefp vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15
XSP2 out pg vrefp vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15
XSP3 out pg vrefp vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15

* SWITCH TO VREFN
XSN1 out ng vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15

* TRANSMISSION GATE TO VCM, 3 n fingers and 2 p fingers
XGN1 out tg_ng vcm vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15
XGN2 out tg_ng vcm vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15
XGN3 out tg_ng vcm vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15
XGP1 out tg_pg vcm vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
XGP2 out tg_pg vcm vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
.ends cdac_switch
