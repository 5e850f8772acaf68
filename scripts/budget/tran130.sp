* Budget transient: 34 x 34 array, 24 bottom-plate switches, one 130 ns conversion

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/extracted/budget_array.spice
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

* ARRAY, rows 25 to 34 tied to vcm
xarray top bot1 bot2 bot3 bot4 bot5 bot6 bot7 bot8 bot9 bot10 bot11 bot12 bot13 bot14 bot15 bot16 bot17 bot18 bot19 bot20 bot21 bot22 bot23 bot24 vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm budget_array

* STEP ENABLES, two rows in each 10 ns slot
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

* SWITCHES, sel high in steps 1 to 6 and low in 7 to 12
xsw1 bot1 vrefp vrefn vcm en1 high vdd 0 cdac_switch
xsw2 bot2 vrefp vrefn vcm en1 high vdd 0 cdac_switch
xsw3 bot3 vrefp vrefn vcm en2 high vdd 0 cdac_switch
xsw4 bot4 vrefp vrefn vcm en2 high vdd 0 cdac_switch
xsw5 bot5 vrefp vrefn vcm en3 high vdd 0 cdac_switch
xsw6 bot6 vrefp vrefn vcm en3 high vdd 0 cdac_switch
xsw7 bot7 vrefp vrefn vcm en4 high vdd 0 cdac_switch
xsw8 bot8 vrefp vrefn vcm en4 high vdd 0 cdac_switch
xsw9 bot9 vrefp vrefn vcm en5 high vdd 0 cdac_switch
xsw10 bot10 vrefp vrefn vcm en5 high vdd 0 cdac_switch
xsw11 bot11 vrefp vrefn vcm en6 high vdd 0 cdac_switch
xsw12 bot12 vrefp vrefn vcm en6 high vdd 0 cdac_switch
xsw13 bot13 vrefp vrefn vcm en7 low vdd 0 cdac_switch
xsw14 bot14 vrefp vrefn vcm en7 low vdd 0 cdac_switch
xsw15 bot15 vrefp vrefn vcm en8 low vdd 0 cdac_switch
xsw16 bot16 vrefp vrefn vcm en8 low vdd 0 cdac_switch
xsw17 bot17 vrefp vrefn vcm en9 low vdd 0 cdac_switch
xsw18 bot18 vrefp vrefn vcm en9 low vdd 0 cdac_switch
xsw19 bot19 vrefp vrefn vcm en10 low vdd 0 cdac_switch
xsw20 bot20 vrefp vrefn vcm en10 low vdd 0 cdac_switch
xsw21 bot21 vrefp vrefn vcm en11 low vdd 0 cdac_switch
xsw22 bot22 vrefp vrefn vcm en11 low vdd 0 cdac_switch
xsw23 bot23 vrefp vrefn vcm en12 low vdd 0 cdac_switch
xsw24 bot24 vrefp vrefn vcm en12 low vdd 0 cdac_switch

.tran 0.1n 130n
.print tran v(top) v(bot1) v(bot24)
.meas tran top_10n find v(top) at=10n
.meas tran top_70n find v(top) at=70n
.meas tran top_130n find v(top) at=130n
.end
