* Small ihp-sg13g2 cdac netlist for the capacitance sums: 4 x 4 um cap_cmim units, one of 5 x 3 um and one instance of m=2

.subckt half top bot
XC1 top bot cap_cmim w=4u l=4u
.ends half

.subckt cdac top vrefp vrefn vcm en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 vdd vss
* group 1 in two slices, the second inside a subcircuit and behind a wire resistor
XC1 top b1_1 cap_cmim w=4u l=4u
Rw1 top top__1 0.25
Xhalf top__1 n7 half
Rw2 n7 b1_2__3 1.5
XC2 top b2 cap_cmim w=4u l=4u m=2
XC3 top b3 cap_cmim w=4u l=4u
Cw1 top b3 1f
XC4 top b4 cap_cmim w=5u l=3u
XC5 top b5 cap_cmim w=4u l=4u
XC6 top b6 cap_cmim w=4u l=4u
XC7 top b7 cap_cmim w=4u l=4u
XC8 top b8 cap_cmim w=4u l=4u
XC9 top b9 cap_cmim w=4u l=4u
XC10 top b10 cap_cmim w=4u l=4u
XC11 top b11 cap_cmim w=4u l=4u
XC12 top b12 cap_cmim w=4u l=4u
XCT top bt cap_cmim w=4u l=4u

* parasitics, of which only the ones on top count
Cw2 top vss 10f
Cw3 vrefp top 1e-15
Cw4 b5 vss 3f
XD1 vss vss cap_cmim w=4u l=4u

* two switch devices, on slice nets
XM1 b6 en6 vcm vss sg13_lv_nmos w=6u l=0.13u
XM2 b7 en7 vrefp vdd sg13_lv_pmos w=6u l=0.13u
.ends cdac
