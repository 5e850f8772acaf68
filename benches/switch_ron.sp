* cdac_switch on-resistance of each path

* SUPPLIES AND REFERENCES
vvdd vdd 0 {vdd}
vvss vss 0 0
vvrefp vrefp 0 {vdd}
vvrefn vrefn 0 0
vvcm vcm 0 {vdd/2}

* ONE SWITCH A PATH, GATES AT STATIC LEVELS
* ports: out vrefp vrefn vcm pg ng tg_ng tg_pg vdd vss
xrefp out_vrefp vrefp vrefn vcm vss vss vss vdd vdd vss cdac_switch
xrefn out_vrefn vrefp vrefn vcm vdd vdd vss vdd vdd vss cdac_switch
xvcm out_vcm vrefp vrefn vcm vdd vss vdd vss vdd vss cdac_switch

* OUTPUTS 10 MV INSIDE THE RAIL
vout_vrefp out_vrefp 0 {vdd-0.01}
vout_vrefn out_vrefn 0 0.01
vout_vcm out_vcm 0 {vdd/2-0.01}

.control
op
let ron_vrefp = 0.01/abs(i(vout_vrefp))
let ron_vrefn = 0.01/abs(i(vout_vrefn))
let ron_vcm = 0.01/abs(i(vout_vcm))

* Step 1 drives group 1 through its 8 slice switches in parallel. The other
* 512 units return through Vcm gates that scale with units, which is worth 8
* of these switches in parallel, so the loop is ron_vrefp/8 + ron_vcm/8.
let step1_loop = ron_vrefp/8 + ron_vcm/8

echo "ron_vrefp_ohm = $&ron_vrefp"
echo "ron_vrefn_ohm = $&ron_vrefn"
echo "ron_vcm_ohm = $&ron_vcm"
echo "step1_loop_ohm = $&step1_loop"
.endc

.end
