* cdac return of the bottom plates to vcm after code 0, with the top plate held during sampling

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrefp vrefp 0 {vdd}
Vrefn vrefn 0 0
Vcm vcm 0 {vdd/2}

* CONTROLS
* After code 0 every group sits at vrefp. en falls at 1 ns and the sampling
* phase ends 20 ns after the edge.
Vsel sel 0 {vdd}
Ven en 0 PWL(0 {vdd} 1n {vdd} 1.05n 0)
Xdut top vrefp vrefn vcm en en en en en en en en en en en en sel sel sel sel sel sel sel sel sel sel sel sel vdd vss cdac

* SAMPLING SWITCH
* A 1 S conductance from top to vcm while sample is 1, and none once it is 0.
* A B source rather than an S switch keeps the deck free of .model lines.
Vsample sample 0 PWL(0 1 21.05n 1 21.1n 0)
Bsample top vcm I={v(sample) * (v(top) - v(vcm))}

* The bottom plates finish their return while top floats, so top moves by
* what they still lacked at the release. It is read 30 ns later.
.tran 1n 52n

.control
run
meas tran top_held find v(top) at=51.1n
meas tran vcm_held find v(vcm) at=51.1n
let lsb = v(vdd)[0] / 2048
let offset = abs(top_held - vcm_held) / lsb
echo "vcm_return_lsb = $&offset"
.endc
.end
