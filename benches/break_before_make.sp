* Break-before-make of cdac_driver: far-end gate crossings of a group-1 gate net

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vrefp vrefp 0 {vdd}
Vrefn vrefn 0 0
Vcm vcm 0 {vdd/2}

* One group takes vrefp, the other vrefn. en rises at 2 ns and falls at 12 ns.
Vhigh high 0 {vdd}
Ven en 0 PWL(0 0 2n 0 2.05n {vdd} 12n {vdd} 12.05n 0)
Xdp en high pgp ngp tgnp tgpp vdd 0 cdac_driver
Xdn en 0 pgn ngn tgnn tgpn vdd 0 cdac_driver

* GATE WIRES
* Each gate net runs 300 um of 1 um met2 to the far slice: 300 squares at
* 0.125 ohm/sq, and 28 fF from the area and perimeter capacitance of the
* kit's extraction rules, split as a pi.
.subckt gate_wire near far
Rwire near far 37.5
Cnear near 0 14f
Cfar far 0 14f
.ends gate_wire
Xwpp pgp fpgp gate_wire
Xwnp ngp fngp gate_wire
Xwtnp tgnp ftgnp gate_wire
Xwtpp tgpp ftgpp gate_wire
Xwpn pgn fpgn gate_wire
Xwnn ngn fngn gate_wire
Xwtnn tgnn ftgnn gate_wire
Xwtpn tgpn ftgpn gate_wire

* The eight switches of group 1 all sit at the far end, a 64-unit slice each.
Xp1 outp vrefp vrefn vcm fpgp fngp ftgnp ftgpp vdd 0 cdac_switch
Xp2 outp vrefp vrefn vcm fpgp fngp ftgnp ftgpp vdd 0 cdac_switch
Xp3 outp vrefp vrefn vcm fpgp fngp ftgnp ftgpp vdd 0 cdac_switch
Xp4 outp vrefp vrefn vcm fpgp fngp ftgnp ftgpp vdd 0 cdac_switch
Xp5 outp vrefp vrefn vcm fpgp fngp ftgnp ftgpp vdd 0 cdac_switch
Xp6 outp vrefp vrefn vcm fpgp fngp ftgnp ftgpp vdd 0 cdac_switch
Xp7 outp vrefp vrefn vcm fpgp fngp ftgnp ftgpp vdd 0 cdac_switch
Xp8 outp vrefp vrefn vcm fpgp fngp ftgnp ftgpp vdd 0 cdac_switch
Xn1 outn vrefp vrefn vcm fpgn fngn ftgnn ftgpn vdd 0 cdac_switch
Xn2 outn vrefp vrefn vcm fpgn fngn ftgnn ftgpn vdd 0 cdac_switch
Xn3 outn vrefp vrefn vcm fpgn fngn ftgnn ftgpn vdd 0 cdac_switch
Xn4 outn vrefp vrefn vcm fpgn fngn ftgnn ftgpn vdd 0 cdac_switch
Xn5 outn vrefp vrefn vcm fpgn fngn ftgnn ftgpn vdd 0 cdac_switch
Xn6 outn vrefp vrefn vcm fpgn fngn ftgnn ftgpn vdd 0 cdac_switch
Xn7 outn vrefp vrefn vcm fpgn fngn ftgnn ftgpn vdd 0 cdac_switch
Xn8 outn vrefp vrefn vcm fpgn fngn ftgnn ftgpn vdd 0 cdac_switch
Cloadp outp 0 17.6p
Cloadn outn 0 17.6p

.tran 1n 20n

.control
run
let mid = v(vdd)[0] / 2
* vcm gates open on the rise of en and close after its fall
meas tran tg_off_n when v(ftgnp)=mid fall=1
meas tran tg_off_p when v(ftgpp)=mid rise=1
meas tran tg_on_n when v(ftgnp)=mid rise=1
meas tran tg_on_p when v(ftgpp)=mid fall=1
meas tran tg_off_n_n when v(ftgnn)=mid fall=1
meas tran tg_off_p_n when v(ftgpn)=mid rise=1
meas tran tg_on_n_n when v(ftgnn)=mid rise=1
meas tran tg_on_p_n when v(ftgpn)=mid fall=1
meas tran ref_on_p when v(fpgp)=mid fall=1
meas tran ref_off_p when v(fpgp)=mid rise=1
meas tran ref_on_n when v(fngn)=mid rise=1
meas tran ref_off_n when v(fngn)=mid fall=1

* each reference switch against the vcm gate of its own group
let open_p = max(tg_off_n, tg_off_p)
let open_n = max(tg_off_n_n, tg_off_p_n)
let close_p = min(tg_on_n, tg_on_p)
let close_n = min(tg_on_n_n, tg_on_p_n)
let make_vrefp = (ref_on_p - open_p) * 1e12
let make_vrefn = (ref_on_n - open_n) * 1e12
let break_vrefp = (close_p - ref_off_p) * 1e12
let break_vrefn = (close_n - ref_off_n) * 1e12
let gap = min(min(make_vrefp, make_vrefn), min(break_vrefp, break_vrefn))
echo "gap_make_vrefp_ps = $&make_vrefp"
echo "gap_make_vrefn_ps = $&make_vrefn"
echo "gap_break_vrefp_ps = $&break_vrefp"
echo "gap_break_vrefn_ps = $&break_vrefn"
echo "bbm_gap_ps = $&gap"
.endc
.end
