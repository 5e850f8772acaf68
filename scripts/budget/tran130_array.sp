* Budget transient: cdac_array with 24 extracted slice switches, one 130 ns conversion

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/extracted/cdac_array.spice
.include build/extracted/cdac_switch.spice
.options klu acct

* SUPPLIES AND REFERENCES
vvdd vdd 0 1.8
vvrefp vrefp 0 1.8
vvrefn vrefn 0 0
vvcm vcm 0 0.9
vhigh high 0 1.8
vlow low 0 0

* TOP PLATE SAMPLING, released at 10 ns
vsample sample 0 pwl(0 1 9.9n 1 10n 0)
ssample top vcm sample 0 sampling
.model sampling sw vt=0.5 vh=0.1 ron=10 roff=1e12

* ARRAY, termination unit on vcm
xarray top b1_1 b1_2 b1_3 b1_4 b1_5 b1_6 b1_7 b1_8 b2_1 b2_2 b2_3 b2_4 b3_1 b3_2 b4_1 b4_2 b5 b6 b7 b8 b9 b10 b11 b12 vcm 0 cdac_array

* GROUP ENABLES, group k in slot k
ven1 en1 0 pwl(0 0 10.2n 0 10.3n 1.8)
ven2 en2 0 pwl(0 0 20.2n 0 20.3n 1.8)
ven3 en3 0 pwl(0 0 30.2n 0 30.3n 1.8)
ven4 en4 0 pwl(0 0 40.2n 0 40.3n 1.8)
ven5 en5 0 pwl(0 0 50.2n 0 50.3n 1.8)
ven6 en6 0 pwl(0 0 60.2n 0 60.3n 1.8)
ven7 en7 0 pwl(0 0 70.2n 0 70.3n 1.8)
ven8 en8 0 pwl(0 0 80.2n 0 80.3n 1.8)
ven9 en9 0 pwl(0 0 90.2n 0 90.3n 1.8)
ven10 en10 0 pwl(0 0 100.2n 0 100.3n 1.8)
ven11 en11 0 pwl(0 0 110.2n 0 110.3n 1.8)
ven12 en12 0 pwl(0 0 120.2n 0 120.3n 1.8)

* SLICE SWITCHES, sel high in odd steps and low in even ones
xsw_b1_1 b1_1 vrefp vrefn vcm en1 high vdd 0 cdac_switch
xsw_b1_2 b1_2 vrefp vrefn vcm en1 high vdd 0 cdac_switch
xsw_b1_3 b1_3 vrefp vrefn vcm en1 high vdd 0 cdac_switch
xsw_b1_4 b1_4 vrefp vrefn vcm en1 high vdd 0 cdac_switch
xsw_b1_5 b1_5 vrefp vrefn vcm en1 high vdd 0 cdac_switch
xsw_b1_6 b1_6 vrefp vrefn vcm en1 high vdd 0 cdac_switch
xsw_b1_7 b1_7 vrefp vrefn vcm en1 high vdd 0 cdac_switch
xsw_b1_8 b1_8 vrefp vrefn vcm en1 high vdd 0 cdac_switch
xsw_b2_1 b2_1 vrefp vrefn vcm en2 low vdd 0 cdac_switch
xsw_b2_2 b2_2 vrefp vrefn vcm en2 low vdd 0 cdac_switch
xsw_b2_3 b2_3 vrefp vrefn vcm en2 low vdd 0 cdac_switch
xsw_b2_4 b2_4 vrefp vrefn vcm en2 low vdd 0 cdac_switch
xsw_b3_1 b3_1 vrefp vrefn vcm en3 high vdd 0 cdac_switch
xsw_b3_2 b3_2 vrefp vrefn vcm en3 high vdd 0 cdac_switch
xsw_b4_1 b4_1 vrefp vrefn vcm en4 low vdd 0 cdac_switch
xsw_b4_2 b4_2 vrefp vrefn vcm en4 low vdd 0 cdac_switch
xsw_b5 b5 vrefp vrefn vcm en5 high vdd 0 cdac_switch
xsw_b6 b6 vrefp vrefn vcm en6 low vdd 0 cdac_switch
xsw_b7 b7 vrefp vrefn vcm en7 high vdd 0 cdac_switch
xsw_b8 b8 vrefp vrefn vcm en8 low vdd 0 cdac_switch
xsw_b9 b9 vrefp vrefn vcm en9 high vdd 0 cdac_switch
xsw_b10 b10 vrefp vrefn vcm en10 low vdd 0 cdac_switch
xsw_b11 b11 vrefp vrefn vcm en11 high vdd 0 cdac_switch
xsw_b12 b12 vrefp vrefn vcm en12 low vdd 0 cdac_switch

.tran 0.1n 130n

* TOP PLATE AT THE END OF EVERY SLOT
.meas tran top_10n find v(top) at=10n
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
.end
