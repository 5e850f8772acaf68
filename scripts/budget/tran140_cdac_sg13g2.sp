* Budget transient: the extracted ihp-sg13g2 cdac, one 140 ns conversion (20 ns sampling and 12 slots of 10 ns)
* Run from the project root with HOME set to a folder whose .spiceinit loads the kit's osdi models.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include build/extracted_sg13g2/cdac.spice
.options klu noopiter

* SUPPLIES AND REFERENCES
vvdd vdd 0 1.2
vvrefp vrefp 0 1.2
vvrefn vrefn 0 0
vvcm vcm 0 0.6

* TOP PLATE SAMPLING at vcm, released at 20 ns
vsample sample 0 pwl(0 1 19.9n 1 20n 0)
ssample top vcm sample 0 sampling
.model sampling sw vt=0.5 vh=0.1 ron=10 roff=1e12

* ENABLES, group k 0.2 ns into slot k; sel high in odd steps, low in even ones, set 0.1 ns before en
ven1 en1 0 pwl(0 0 20.2n 0 20.3n 1.2)
ven2 en2 0 pwl(0 0 30.2n 0 30.3n 1.2)
ven3 en3 0 pwl(0 0 40.2n 0 40.3n 1.2)
ven4 en4 0 pwl(0 0 50.2n 0 50.3n 1.2)
ven5 en5 0 pwl(0 0 60.2n 0 60.3n 1.2)
ven6 en6 0 pwl(0 0 70.2n 0 70.3n 1.2)
ven7 en7 0 pwl(0 0 80.2n 0 80.3n 1.2)
ven8 en8 0 pwl(0 0 90.2n 0 90.3n 1.2)
ven9 en9 0 pwl(0 0 100.2n 0 100.3n 1.2)
ven10 en10 0 pwl(0 0 110.2n 0 110.3n 1.2)
ven11 en11 0 pwl(0 0 120.2n 0 120.3n 1.2)
ven12 en12 0 pwl(0 0 130.2n 0 130.3n 1.2)
vsel1 sel1 0 1.2
vsel2 sel2 0 0
vsel3 sel3 0 1.2
vsel4 sel4 0 0
vsel5 sel5 0 1.2
vsel6 sel6 0 0
vsel7 sel7 0 1.2
vsel8 sel8 0 0
vsel9 sel9 0 1.2
vsel10 sel10 0 0
vsel11 sel11 0 1.2
vsel12 sel12 0 0

xcdac top vrefp vrefn vcm en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 vdd 0 cdac

.tran 1n 140n
.meas tran top_20n find v(top) at=20n
.meas tran top_30n find v(top) at=30n
.meas tran top_40n find v(top) at=40n
.meas tran top_50n find v(top) at=50n
.meas tran top_60n find v(top) at=60n
.meas tran top_70n find v(top) at=70n
.meas tran top_80n find v(top) at=80n
.meas tran top_90n find v(top) at=90n
.meas tran top_100n find v(top) at=100n
.meas tran top_110n find v(top) at=110n
.meas tran top_120n find v(top) at=120n
.meas tran top_130n find v(top) at=130n
.meas tran top_140n find v(top) at=140n
.end
