* Break-before-make of cdac_switch: gate crossings of the vcm gate against each reference switch

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vrefp vrefp 0 {vdd}
Vrefn vrefn 0 0
Vcm vcm 0 {vdd/2}

* One switch takes vrefp, the other vrefn. en rises at 2 ns and falls at 12 ns.
Vhigh high 0 {vdd}
Ven en 0 PWL(0 0 2n 0 2.05n {vdd} 12n {vdd} 12.05n 0)
Xp outp vrefp vrefn vcm en high vdd 0 cdac_switch
Xn outn vrefp vrefn vcm en 0 vdd 0 cdac_switch

* a 64-unit slice on each output
Cloadp outp 0 2.2p
Cloadn outn 0 2.2p

.tran 0.01n 20n

.control
run
let mid = v(vdd)[0] / 2
* vcm gate opens on the rise of en, closes after its fall
meas tran tg_off_n when v(xp.tg_ng)=mid fall=1
meas tran tg_off_p when v(xp.tg_pg)=mid rise=1
meas tran tg_on_n when v(xp.tg_ng)=mid rise=1
meas tran tg_on_p when v(xp.tg_pg)=mid fall=1
meas tran ref_on_p when v(xp.pg)=mid fall=1
meas tran ref_off_p when v(xp.pg)=mid rise=1
meas tran ref_on_n when v(xn.ng)=mid rise=1
meas tran ref_off_n when v(xn.ng)=mid fall=1
let open_last = tg_off_n
if tg_off_p > tg_off_n
  let open_last = tg_off_p
end
let close_first = tg_on_n
if tg_on_p < tg_on_n
  let close_first = tg_on_p
end
let make_vrefp = (ref_on_p - open_last) * 1e12
let make_vrefn = (ref_on_n - open_last) * 1e12
let break_vrefp = (close_first - ref_off_p) * 1e12
let break_vrefn = (close_first - ref_off_n) * 1e12
let gap = make_vrefp
if make_vrefn < gap
  let gap = make_vrefn
end
if break_vrefp < gap
  let gap = break_vrefp
end
if break_vrefn < gap
  let gap = break_vrefn
end
echo "gap_make_vrefp_ps = $&make_vrefp"
echo "gap_make_vrefn_ps = $&make_vrefn"
echo "gap_break_vrefp_ps = $&break_vrefp"
echo "gap_break_vrefn_ps = $&break_vrefn"
echo "bbm_gap_ps = $&gap"
.endc
.end
