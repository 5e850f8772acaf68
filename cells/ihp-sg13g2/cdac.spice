* CDAC with one switch a slice and one driver a group, generated for ihp-sg13g2 by cells/cdac_spice.tcl from cells/cdac_plan.tcl and weights/sets/g10m12.tcl

.subckt cdac top vrefp vrefn vcm en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 vdd vss

* array, termination unit on vcm
Xarray top b1_1 b1_2 b1_3 b1_4 b1_5 b1_6 b1_7 b1_8 b2_1 b2_2 b2_3 b2_4 b3_1 b3_2 b4_1 b4_2 b5 b6 b7 b8 b9 b10 b11 b12 vcm vss cdac_array

* group 1, 8 slices
Xd1 en1 sel1 pg1 ng1 tg_ng1 tg_pg1 vdd vss cdac_driver
Xs_b1_1 b1_1 vrefp vrefn vcm pg1 ng1 tg_ng1 tg_pg1 vdd vss cdac_switch
Xs_b1_2 b1_2 vrefp vrefn vcm pg1 ng1 tg_ng1 tg_pg1 vdd vss cdac_switch
Xs_b1_3 b1_3 vrefp vrefn vcm pg1 ng1 tg_ng1 tg_pg1 vdd vss cdac_switch
Xs_b1_4 b1_4 vrefp vrefn vcm pg1 ng1 tg_ng1 tg_pg1 vdd vss cdac_switch
Xs_b1_5 b1_5 vrefp vrefn vcm pg1 ng1 tg_ng1 tg_pg1 vdd vss cdac_switch
Xs_b1_6 b1_6 vrefp vrefn vcm pg1 ng1 tg_ng1 tg_pg1 vdd vss cdac_switch
Xs_b1_7 b1_7 vrefp vrefn vcm pg1 ng1 tg_ng1 tg_pg1 vdd vss cdac_switch
Xs_b1_8 b1_8 vrefp vrefn vcm pg1 ng1 tg_ng1 tg_pg1 vdd vss cdac_switch

* group 2, 4 slices
Xd2 en2 sel2 pg2 ng2 tg_ng2 tg_pg2 vdd vss cdac_driver
Xs_b2_1 b2_1 vrefp vrefn vcm pg2 ng2 tg_ng2 tg_pg2 vdd vss cdac_switch
Xs_b2_2 b2_2 vrefp vrefn vcm pg2 ng2 tg_ng2 tg_pg2 vdd vss cdac_switch
Xs_b2_3 b2_3 vrefp vrefn vcm pg2 ng2 tg_ng2 tg_pg2 vdd vss cdac_switch
Xs_b2_4 b2_4 vrefp vrefn vcm pg2 ng2 tg_ng2 tg_pg2 vdd vss cdac_switch

* group 3, 2 slices
Xd3 en3 sel3 pg3 ng3 tg_ng3 tg_pg3 vdd vss cdac_driver
Xs_b3_1 b3_1 vrefp vrefn vcm pg3 ng3 tg_ng3 tg_pg3 vdd vss cdac_switch
Xs_b3_2 b3_2 vrefp vrefn vcm pg3 ng3 tg_ng3 tg_pg3 vdd vss cdac_switch

* group 4, 2 slices
Xd4 en4 sel4 pg4 ng4 tg_ng4 tg_pg4 vdd vss cdac_driver
Xs_b4_1 b4_1 vrefp vrefn vcm pg4 ng4 tg_ng4 tg_pg4 vdd vss cdac_switch
Xs_b4_2 b4_2 vrefp vrefn vcm pg4 ng4 tg_ng4 tg_pg4 vdd vss cdac_switch

* group 5, 1 slices
Xd5 en5 sel5 pg5 ng5 tg_ng5 tg_pg5 vdd vss cdac_driver
Xs_b5 b5 vrefp vrefn vcm pg5 ng5 tg_ng5 tg_pg5 vdd vss cdac_switch

* group 6, 1 slices
Xd6 en6 sel6 pg6 ng6 tg_ng6 tg_pg6 vdd vss cdac_driver
Xs_b6 b6 vrefp vrefn vcm pg6 ng6 tg_ng6 tg_pg6 vdd vss cdac_switch

* group 7, 1 slices
Xd7 en7 sel7 pg7 ng7 tg_ng7 tg_pg7 vdd vss cdac_driver
Xs_b7 b7 vrefp vrefn vcm pg7 ng7 tg_ng7 tg_pg7 vdd vss cdac_switch

* group 8, 1 slices
Xd8 en8 sel8 pg8 ng8 tg_ng8 tg_pg8 vdd vss cdac_driver
Xs_b8 b8 vrefp vrefn vcm pg8 ng8 tg_ng8 tg_pg8 vdd vss cdac_switch

* group 9, 1 slices
Xd9 en9 sel9 pg9 ng9 tg_ng9 tg_pg9 vdd vss cdac_driver
Xs_b9 b9 vrefp vrefn vcm pg9 ng9 tg_ng9 tg_pg9 vdd vss cdac_switch

* group 10, 1 slices
Xd10 en10 sel10 pg10 ng10 tg_ng10 tg_pg10 vdd vss cdac_driver
Xs_b10 b10 vrefp vrefn vcm pg10 ng10 tg_ng10 tg_pg10 vdd vss cdac_switch

* group 11, 1 slices
Xd11 en11 sel11 pg11 ng11 tg_ng11 tg_pg11 vdd vss cdac_driver
Xs_b11 b11 vrefp vrefn vcm pg11 ng11 tg_ng11 tg_pg11 vdd vss cdac_switch

* group 12, 1 slices
Xd12 en12 sel12 pg12 ng12 tg_ng12 tg_pg12 vdd vss cdac_driver
Xs_b12 b12 vrefp vrefn vcm pg12 ng12 tg_ng12 tg_pg12 vdd vss cdac_switch
.ends cdac
