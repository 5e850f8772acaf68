* One MiM unit of the CDAC array

.subckt cdac_unit top bot
XC1 top bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends cdac_unit
