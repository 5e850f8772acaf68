* Small cdac netlist for the capacitance sums, with coupling from top to a gate net and an enable

.subckt half top bot
XC1 top bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends half

.subckt cdac top vrefp vrefn vcm en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 vdd vss
* group 1 in two slices, the second inside a subcircuit and behind a wire resistor
XC1 top b1_1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Rw1 top top__1 0.25
Xhalf top__1 n7 half
Rw2 n7 b1_2__3 1.5
XC2 top b2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC3 top b3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Cw1 top b3 1f
XC4 top b4 sky130_fd_pr__cap_mim_m3_1 w=5 l=3
XC5 top b5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC6 top b6 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC7 top b7 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC8 top b8 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC9 top b9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC10 top b10 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC11 top b11 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC12 top b12 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCT top bt sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* parasitics, of which only the ones on top count
Cw2 top vss 10f
Cw3 vrefp top 1e-15
Cw5 top pg1 0.3f
Cw6 en4 top 0.2f
Cw7 top vdd 0.7f
Cw4 b5 vss 3f
XD1 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* one switch device, on a slice net
XM1 b6 en6 vcm vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
.ends cdac
