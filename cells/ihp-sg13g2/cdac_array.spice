* CDAC capacitor array, generated for ihp-sg13g2 by cells/cdac_array_spice.tcl from weights/sets/g10m12.tcl

.subckt cdac_array top b1_1 b1_2 b1_3 b1_4 b1_5 b1_6 b1_7 b1_8 b2_1 b2_2 b2_3 b2_4 b3_1 b3_2 b4_1 b4_2 b5 b6 b7 b8 b9 b10 b11 b12 bt vss

* b1_1, 64 units
XCb1_1_1 top b1_1 cap_cmim w=4u l=4u
XCb1_1_2 top b1_1 cap_cmim w=4u l=4u
XCb1_1_3 top b1_1 cap_cmim w=4u l=4u
XCb1_1_4 top b1_1 cap_cmim w=4u l=4u
XCb1_1_5 top b1_1 cap_cmim w=4u l=4u
XCb1_1_6 top b1_1 cap_cmim w=4u l=4u
XCb1_1_7 top b1_1 cap_cmim w=4u l=4u
XCb1_1_8 top b1_1 cap_cmim w=4u l=4u
XCb1_1_9 top b1_1 cap_cmim w=4u l=4u
XCb1_1_10 top b1_1 cap_cmim w=4u l=4u
XCb1_1_11 top b1_1 cap_cmim w=4u l=4u
XCb1_1_12 top b1_1 cap_cmim w=4u l=4u
XCb1_1_13 top b1_1 cap_cmim w=4u l=4u
XCb1_1_14 top b1_1 cap_cmim w=4u l=4u
XCb1_1_15 top b1_1 cap_cmim w=4u l=4u
XCb1_1_16 top b1_1 cap_cmim w=4u l=4u
XCb1_1_17 top b1_1 cap_cmim w=4u l=4u
XCb1_1_18 top b1_1 cap_cmim w=4u l=4u
XCb1_1_19 top b1_1 cap_cmim w=4u l=4u
XCb1_1_20 top b1_1 cap_cmim w=4u l=4u
XCb1_1_21 top b1_1 cap_cmim w=4u l=4u
XCb1_1_22 top b1_1 cap_cmim w=4u l=4u
XCb1_1_23 top b1_1 cap_cmim w=4u l=4u
XCb1_1_24 top b1_1 cap_cmim w=4u l=4u
XCb1_1_25 top b1_1 cap_cmim w=4u l=4u
XCb1_1_26 top b1_1 cap_cmim w=4u l=4u
XCb1_1_27 top b1_1 cap_cmim w=4u l=4u
XCb1_1_28 top b1_1 cap_cmim w=4u l=4u
XCb1_1_29 top b1_1 cap_cmim w=4u l=4u
XCb1_1_30 top b1_1 cap_cmim w=4u l=4u
XCb1_1_31 top b1_1 cap_cmim w=4u l=4u
XCb1_1_32 top b1_1 cap_cmim w=4u l=4u
XCb1_1_33 top b1_1 cap_cmim w=4u l=4u
XCb1_1_34 top b1_1 cap_cmim w=4u l=4u
XCb1_1_35 top b1_1 cap_cmim w=4u l=4u
XCb1_1_36 top b1_1 cap_cmim w=4u l=4u
XCb1_1_37 top b1_1 cap_cmim w=4u l=4u
XCb1_1_38 top b1_1 cap_cmim w=4u l=4u
XCb1_1_39 top b1_1 cap_cmim w=4u l=4u
XCb1_1_40 top b1_1 cap_cmim w=4u l=4u
XCb1_1_41 top b1_1 cap_cmim w=4u l=4u
XCb1_1_42 top b1_1 cap_cmim w=4u l=4u
XCb1_1_43 top b1_1 cap_cmim w=4u l=4u
XCb1_1_44 top b1_1 cap_cmim w=4u l=4u
XCb1_1_45 top b1_1 cap_cmim w=4u l=4u
XCb1_1_46 top b1_1 cap_cmim w=4u l=4u
XCb1_1_47 top b1_1 cap_cmim w=4u l=4u
XCb1_1_48 top b1_1 cap_cmim w=4u l=4u
XCb1_1_49 top b1_1 cap_cmim w=4u l=4u
XCb1_1_50 top b1_1 cap_cmim w=4u l=4u
XCb1_1_51 top b1_1 cap_cmim w=4u l=4u
XCb1_1_52 top b1_1 cap_cmim w=4u l=4u
XCb1_1_53 top b1_1 cap_cmim w=4u l=4u
XCb1_1_54 top b1_1 cap_cmim w=4u l=4u
XCb1_1_55 top b1_1 cap_cmim w=4u l=4u
XCb1_1_56 top b1_1 cap_cmim w=4u l=4u
XCb1_1_57 top b1_1 cap_cmim w=4u l=4u
XCb1_1_58 top b1_1 cap_cmim w=4u l=4u
XCb1_1_59 top b1_1 cap_cmim w=4u l=4u
XCb1_1_60 top b1_1 cap_cmim w=4u l=4u
XCb1_1_61 top b1_1 cap_cmim w=4u l=4u
XCb1_1_62 top b1_1 cap_cmim w=4u l=4u
XCb1_1_63 top b1_1 cap_cmim w=4u l=4u
XCb1_1_64 top b1_1 cap_cmim w=4u l=4u

* b1_2, 64 units
XCb1_2_1 top b1_2 cap_cmim w=4u l=4u
XCb1_2_2 top b1_2 cap_cmim w=4u l=4u
XCb1_2_3 top b1_2 cap_cmim w=4u l=4u
XCb1_2_4 top b1_2 cap_cmim w=4u l=4u
XCb1_2_5 top b1_2 cap_cmim w=4u l=4u
XCb1_2_6 top b1_2 cap_cmim w=4u l=4u
XCb1_2_7 top b1_2 cap_cmim w=4u l=4u
XCb1_2_8 top b1_2 cap_cmim w=4u l=4u
XCb1_2_9 top b1_2 cap_cmim w=4u l=4u
XCb1_2_10 top b1_2 cap_cmim w=4u l=4u
XCb1_2_11 top b1_2 cap_cmim w=4u l=4u
XCb1_2_12 top b1_2 cap_cmim w=4u l=4u
XCb1_2_13 top b1_2 cap_cmim w=4u l=4u
XCb1_2_14 top b1_2 cap_cmim w=4u l=4u
XCb1_2_15 top b1_2 cap_cmim w=4u l=4u
XCb1_2_16 top b1_2 cap_cmim w=4u l=4u
XCb1_2_17 top b1_2 cap_cmim w=4u l=4u
XCb1_2_18 top b1_2 cap_cmim w=4u l=4u
XCb1_2_19 top b1_2 cap_cmim w=4u l=4u
XCb1_2_20 top b1_2 cap_cmim w=4u l=4u
XCb1_2_21 top b1_2 cap_cmim w=4u l=4u
XCb1_2_22 top b1_2 cap_cmim w=4u l=4u
XCb1_2_23 top b1_2 cap_cmim w=4u l=4u
XCb1_2_24 top b1_2 cap_cmim w=4u l=4u
XCb1_2_25 top b1_2 cap_cmim w=4u l=4u
XCb1_2_26 top b1_2 cap_cmim w=4u l=4u
XCb1_2_27 top b1_2 cap_cmim w=4u l=4u
XCb1_2_28 top b1_2 cap_cmim w=4u l=4u
XCb1_2_29 top b1_2 cap_cmim w=4u l=4u
XCb1_2_30 top b1_2 cap_cmim w=4u l=4u
XCb1_2_31 top b1_2 cap_cmim w=4u l=4u
XCb1_2_32 top b1_2 cap_cmim w=4u l=4u
XCb1_2_33 top b1_2 cap_cmim w=4u l=4u
XCb1_2_34 top b1_2 cap_cmim w=4u l=4u
XCb1_2_35 top b1_2 cap_cmim w=4u l=4u
XCb1_2_36 top b1_2 cap_cmim w=4u l=4u
XCb1_2_37 top b1_2 cap_cmim w=4u l=4u
XCb1_2_38 top b1_2 cap_cmim w=4u l=4u
XCb1_2_39 top b1_2 cap_cmim w=4u l=4u
XCb1_2_40 top b1_2 cap_cmim w=4u l=4u
XCb1_2_41 top b1_2 cap_cmim w=4u l=4u
XCb1_2_42 top b1_2 cap_cmim w=4u l=4u
XCb1_2_43 top b1_2 cap_cmim w=4u l=4u
XCb1_2_44 top b1_2 cap_cmim w=4u l=4u
XCb1_2_45 top b1_2 cap_cmim w=4u l=4u
XCb1_2_46 top b1_2 cap_cmim w=4u l=4u
XCb1_2_47 top b1_2 cap_cmim w=4u l=4u
XCb1_2_48 top b1_2 cap_cmim w=4u l=4u
XCb1_2_49 top b1_2 cap_cmim w=4u l=4u
XCb1_2_50 top b1_2 cap_cmim w=4u l=4u
XCb1_2_51 top b1_2 cap_cmim w=4u l=4u
XCb1_2_52 top b1_2 cap_cmim w=4u l=4u
XCb1_2_53 top b1_2 cap_cmim w=4u l=4u
XCb1_2_54 top b1_2 cap_cmim w=4u l=4u
XCb1_2_55 top b1_2 cap_cmim w=4u l=4u
XCb1_2_56 top b1_2 cap_cmim w=4u l=4u
XCb1_2_57 top b1_2 cap_cmim w=4u l=4u
XCb1_2_58 top b1_2 cap_cmim w=4u l=4u
XCb1_2_59 top b1_2 cap_cmim w=4u l=4u
XCb1_2_60 top b1_2 cap_cmim w=4u l=4u
XCb1_2_61 top b1_2 cap_cmim w=4u l=4u
XCb1_2_62 top b1_2 cap_cmim w=4u l=4u
XCb1_2_63 top b1_2 cap_cmim w=4u l=4u
XCb1_2_64 top b1_2 cap_cmim w=4u l=4u

* b1_3, 64 units
XCb1_3_1 top b1_3 cap_cmim w=4u l=4u
XCb1_3_2 top b1_3 cap_cmim w=4u l=4u
XCb1_3_3 top b1_3 cap_cmim w=4u l=4u
XCb1_3_4 top b1_3 cap_cmim w=4u l=4u
XCb1_3_5 top b1_3 cap_cmim w=4u l=4u
XCb1_3_6 top b1_3 cap_cmim w=4u l=4u
XCb1_3_7 top b1_3 cap_cmim w=4u l=4u
XCb1_3_8 top b1_3 cap_cmim w=4u l=4u
XCb1_3_9 top b1_3 cap_cmim w=4u l=4u
XCb1_3_10 top b1_3 cap_cmim w=4u l=4u
XCb1_3_11 top b1_3 cap_cmim w=4u l=4u
XCb1_3_12 top b1_3 cap_cmim w=4u l=4u
XCb1_3_13 top b1_3 cap_cmim w=4u l=4u
XCb1_3_14 top b1_3 cap_cmim w=4u l=4u
XCb1_3_15 top b1_3 cap_cmim w=4u l=4u
XCb1_3_16 top b1_3 cap_cmim w=4u l=4u
XCb1_3_17 top b1_3 cap_cmim w=4u l=4u
XCb1_3_18 top b1_3 cap_cmim w=4u l=4u
XCb1_3_19 top b1_3 cap_cmim w=4u l=4u
XCb1_3_20 top b1_3 cap_cmim w=4u l=4u
XCb1_3_21 top b1_3 cap_cmim w=4u l=4u
XCb1_3_22 top b1_3 cap_cmim w=4u l=4u
XCb1_3_23 top b1_3 cap_cmim w=4u l=4u
XCb1_3_24 top b1_3 cap_cmim w=4u l=4u
XCb1_3_25 top b1_3 cap_cmim w=4u l=4u
XCb1_3_26 top b1_3 cap_cmim w=4u l=4u
XCb1_3_27 top b1_3 cap_cmim w=4u l=4u
XCb1_3_28 top b1_3 cap_cmim w=4u l=4u
XCb1_3_29 top b1_3 cap_cmim w=4u l=4u
XCb1_3_30 top b1_3 cap_cmim w=4u l=4u
XCb1_3_31 top b1_3 cap_cmim w=4u l=4u
XCb1_3_32 top b1_3 cap_cmim w=4u l=4u
XCb1_3_33 top b1_3 cap_cmim w=4u l=4u
XCb1_3_34 top b1_3 cap_cmim w=4u l=4u
XCb1_3_35 top b1_3 cap_cmim w=4u l=4u
XCb1_3_36 top b1_3 cap_cmim w=4u l=4u
XCb1_3_37 top b1_3 cap_cmim w=4u l=4u
XCb1_3_38 top b1_3 cap_cmim w=4u l=4u
XCb1_3_39 top b1_3 cap_cmim w=4u l=4u
XCb1_3_40 top b1_3 cap_cmim w=4u l=4u
XCb1_3_41 top b1_3 cap_cmim w=4u l=4u
XCb1_3_42 top b1_3 cap_cmim w=4u l=4u
XCb1_3_43 top b1_3 cap_cmim w=4u l=4u
XCb1_3_44 top b1_3 cap_cmim w=4u l=4u
XCb1_3_45 top b1_3 cap_cmim w=4u l=4u
XCb1_3_46 top b1_3 cap_cmim w=4u l=4u
XCb1_3_47 top b1_3 cap_cmim w=4u l=4u
XCb1_3_48 top b1_3 cap_cmim w=4u l=4u
XCb1_3_49 top b1_3 cap_cmim w=4u l=4u
XCb1_3_50 top b1_3 cap_cmim w=4u l=4u
XCb1_3_51 top b1_3 cap_cmim w=4u l=4u
XCb1_3_52 top b1_3 cap_cmim w=4u l=4u
XCb1_3_53 top b1_3 cap_cmim w=4u l=4u
XCb1_3_54 top b1_3 cap_cmim w=4u l=4u
XCb1_3_55 top b1_3 cap_cmim w=4u l=4u
XCb1_3_56 top b1_3 cap_cmim w=4u l=4u
XCb1_3_57 top b1_3 cap_cmim w=4u l=4u
XCb1_3_58 top b1_3 cap_cmim w=4u l=4u
XCb1_3_59 top b1_3 cap_cmim w=4u l=4u
XCb1_3_60 top b1_3 cap_cmim w=4u l=4u
XCb1_3_61 top b1_3 cap_cmim w=4u l=4u
XCb1_3_62 top b1_3 cap_cmim w=4u l=4u
XCb1_3_63 top b1_3 cap_cmim w=4u l=4u
XCb1_3_64 top b1_3 cap_cmim w=4u l=4u

* b1_4, 64 units
XCb1_4_1 top b1_4 cap_cmim w=4u l=4u
XCb1_4_2 top b1_4 cap_cmim w=4u l=4u
XCb1_4_3 top b1_4 cap_cmim w=4u l=4u
XCb1_4_4 top b1_4 cap_cmim w=4u l=4u
XCb1_4_5 top b1_4 cap_cmim w=4u l=4u
XCb1_4_6 top b1_4 cap_cmim w=4u l=4u
XCb1_4_7 top b1_4 cap_cmim w=4u l=4u
XCb1_4_8 top b1_4 cap_cmim w=4u l=4u
XCb1_4_9 top b1_4 cap_cmim w=4u l=4u
XCb1_4_10 top b1_4 cap_cmim w=4u l=4u
XCb1_4_11 top b1_4 cap_cmim w=4u l=4u
XCb1_4_12 top b1_4 cap_cmim w=4u l=4u
XCb1_4_13 top b1_4 cap_cmim w=4u l=4u
XCb1_4_14 top b1_4 cap_cmim w=4u l=4u
XCb1_4_15 top b1_4 cap_cmim w=4u l=4u
XCb1_4_16 top b1_4 cap_cmim w=4u l=4u
XCb1_4_17 top b1_4 cap_cmim w=4u l=4u
XCb1_4_18 top b1_4 cap_cmim w=4u l=4u
XCb1_4_19 top b1_4 cap_cmim w=4u l=4u
XCb1_4_20 top b1_4 cap_cmim w=4u l=4u
XCb1_4_21 top b1_4 cap_cmim w=4u l=4u
XCb1_4_22 top b1_4 cap_cmim w=4u l=4u
XCb1_4_23 top b1_4 cap_cmim w=4u l=4u
XCb1_4_24 top b1_4 cap_cmim w=4u l=4u
XCb1_4_25 top b1_4 cap_cmim w=4u l=4u
XCb1_4_26 top b1_4 cap_cmim w=4u l=4u
XCb1_4_27 top b1_4 cap_cmim w=4u l=4u
XCb1_4_28 top b1_4 cap_cmim w=4u l=4u
XCb1_4_29 top b1_4 cap_cmim w=4u l=4u
XCb1_4_30 top b1_4 cap_cmim w=4u l=4u
XCb1_4_31 top b1_4 cap_cmim w=4u l=4u
XCb1_4_32 top b1_4 cap_cmim w=4u l=4u
XCb1_4_33 top b1_4 cap_cmim w=4u l=4u
XCb1_4_34 top b1_4 cap_cmim w=4u l=4u
XCb1_4_35 top b1_4 cap_cmim w=4u l=4u
XCb1_4_36 top b1_4 cap_cmim w=4u l=4u
XCb1_4_37 top b1_4 cap_cmim w=4u l=4u
XCb1_4_38 top b1_4 cap_cmim w=4u l=4u
XCb1_4_39 top b1_4 cap_cmim w=4u l=4u
XCb1_4_40 top b1_4 cap_cmim w=4u l=4u
XCb1_4_41 top b1_4 cap_cmim w=4u l=4u
XCb1_4_42 top b1_4 cap_cmim w=4u l=4u
XCb1_4_43 top b1_4 cap_cmim w=4u l=4u
XCb1_4_44 top b1_4 cap_cmim w=4u l=4u
XCb1_4_45 top b1_4 cap_cmim w=4u l=4u
XCb1_4_46 top b1_4 cap_cmim w=4u l=4u
XCb1_4_47 top b1_4 cap_cmim w=4u l=4u
XCb1_4_48 top b1_4 cap_cmim w=4u l=4u
XCb1_4_49 top b1_4 cap_cmim w=4u l=4u
XCb1_4_50 top b1_4 cap_cmim w=4u l=4u
XCb1_4_51 top b1_4 cap_cmim w=4u l=4u
XCb1_4_52 top b1_4 cap_cmim w=4u l=4u
XCb1_4_53 top b1_4 cap_cmim w=4u l=4u
XCb1_4_54 top b1_4 cap_cmim w=4u l=4u
XCb1_4_55 top b1_4 cap_cmim w=4u l=4u
XCb1_4_56 top b1_4 cap_cmim w=4u l=4u
XCb1_4_57 top b1_4 cap_cmim w=4u l=4u
XCb1_4_58 top b1_4 cap_cmim w=4u l=4u
XCb1_4_59 top b1_4 cap_cmim w=4u l=4u
XCb1_4_60 top b1_4 cap_cmim w=4u l=4u
XCb1_4_61 top b1_4 cap_cmim w=4u l=4u
XCb1_4_62 top b1_4 cap_cmim w=4u l=4u
XCb1_4_63 top b1_4 cap_cmim w=4u l=4u
XCb1_4_64 top b1_4 cap_cmim w=4u l=4u

* b1_5, 64 units
XCb1_5_1 top b1_5 cap_cmim w=4u l=4u
XCb1_5_2 top b1_5 cap_cmim w=4u l=4u
XCb1_5_3 top b1_5 cap_cmim w=4u l=4u
XCb1_5_4 top b1_5 cap_cmim w=4u l=4u
XCb1_5_5 top b1_5 cap_cmim w=4u l=4u
XCb1_5_6 top b1_5 cap_cmim w=4u l=4u
XCb1_5_7 top b1_5 cap_cmim w=4u l=4u
XCb1_5_8 top b1_5 cap_cmim w=4u l=4u
XCb1_5_9 top b1_5 cap_cmim w=4u l=4u
XCb1_5_10 top b1_5 cap_cmim w=4u l=4u
XCb1_5_11 top b1_5 cap_cmim w=4u l=4u
XCb1_5_12 top b1_5 cap_cmim w=4u l=4u
XCb1_5_13 top b1_5 cap_cmim w=4u l=4u
XCb1_5_14 top b1_5 cap_cmim w=4u l=4u
XCb1_5_15 top b1_5 cap_cmim w=4u l=4u
XCb1_5_16 top b1_5 cap_cmim w=4u l=4u
XCb1_5_17 top b1_5 cap_cmim w=4u l=4u
XCb1_5_18 top b1_5 cap_cmim w=4u l=4u
XCb1_5_19 top b1_5 cap_cmim w=4u l=4u
XCb1_5_20 top b1_5 cap_cmim w=4u l=4u
XCb1_5_21 top b1_5 cap_cmim w=4u l=4u
XCb1_5_22 top b1_5 cap_cmim w=4u l=4u
XCb1_5_23 top b1_5 cap_cmim w=4u l=4u
XCb1_5_24 top b1_5 cap_cmim w=4u l=4u
XCb1_5_25 top b1_5 cap_cmim w=4u l=4u
XCb1_5_26 top b1_5 cap_cmim w=4u l=4u
XCb1_5_27 top b1_5 cap_cmim w=4u l=4u
XCb1_5_28 top b1_5 cap_cmim w=4u l=4u
XCb1_5_29 top b1_5 cap_cmim w=4u l=4u
XCb1_5_30 top b1_5 cap_cmim w=4u l=4u
XCb1_5_31 top b1_5 cap_cmim w=4u l=4u
XCb1_5_32 top b1_5 cap_cmim w=4u l=4u
XCb1_5_33 top b1_5 cap_cmim w=4u l=4u
XCb1_5_34 top b1_5 cap_cmim w=4u l=4u
XCb1_5_35 top b1_5 cap_cmim w=4u l=4u
XCb1_5_36 top b1_5 cap_cmim w=4u l=4u
XCb1_5_37 top b1_5 cap_cmim w=4u l=4u
XCb1_5_38 top b1_5 cap_cmim w=4u l=4u
XCb1_5_39 top b1_5 cap_cmim w=4u l=4u
XCb1_5_40 top b1_5 cap_cmim w=4u l=4u
XCb1_5_41 top b1_5 cap_cmim w=4u l=4u
XCb1_5_42 top b1_5 cap_cmim w=4u l=4u
XCb1_5_43 top b1_5 cap_cmim w=4u l=4u
XCb1_5_44 top b1_5 cap_cmim w=4u l=4u
XCb1_5_45 top b1_5 cap_cmim w=4u l=4u
XCb1_5_46 top b1_5 cap_cmim w=4u l=4u
XCb1_5_47 top b1_5 cap_cmim w=4u l=4u
XCb1_5_48 top b1_5 cap_cmim w=4u l=4u
XCb1_5_49 top b1_5 cap_cmim w=4u l=4u
XCb1_5_50 top b1_5 cap_cmim w=4u l=4u
XCb1_5_51 top b1_5 cap_cmim w=4u l=4u
XCb1_5_52 top b1_5 cap_cmim w=4u l=4u
XCb1_5_53 top b1_5 cap_cmim w=4u l=4u
XCb1_5_54 top b1_5 cap_cmim w=4u l=4u
XCb1_5_55 top b1_5 cap_cmim w=4u l=4u
XCb1_5_56 top b1_5 cap_cmim w=4u l=4u
XCb1_5_57 top b1_5 cap_cmim w=4u l=4u
XCb1_5_58 top b1_5 cap_cmim w=4u l=4u
XCb1_5_59 top b1_5 cap_cmim w=4u l=4u
XCb1_5_60 top b1_5 cap_cmim w=4u l=4u
XCb1_5_61 top b1_5 cap_cmim w=4u l=4u
XCb1_5_62 top b1_5 cap_cmim w=4u l=4u
XCb1_5_63 top b1_5 cap_cmim w=4u l=4u
XCb1_5_64 top b1_5 cap_cmim w=4u l=4u

* b1_6, 64 units
XCb1_6_1 top b1_6 cap_cmim w=4u l=4u
XCb1_6_2 top b1_6 cap_cmim w=4u l=4u
XCb1_6_3 top b1_6 cap_cmim w=4u l=4u
XCb1_6_4 top b1_6 cap_cmim w=4u l=4u
XCb1_6_5 top b1_6 cap_cmim w=4u l=4u
XCb1_6_6 top b1_6 cap_cmim w=4u l=4u
XCb1_6_7 top b1_6 cap_cmim w=4u l=4u
XCb1_6_8 top b1_6 cap_cmim w=4u l=4u
XCb1_6_9 top b1_6 cap_cmim w=4u l=4u
XCb1_6_10 top b1_6 cap_cmim w=4u l=4u
XCb1_6_11 top b1_6 cap_cmim w=4u l=4u
XCb1_6_12 top b1_6 cap_cmim w=4u l=4u
XCb1_6_13 top b1_6 cap_cmim w=4u l=4u
XCb1_6_14 top b1_6 cap_cmim w=4u l=4u
XCb1_6_15 top b1_6 cap_cmim w=4u l=4u
XCb1_6_16 top b1_6 cap_cmim w=4u l=4u
XCb1_6_17 top b1_6 cap_cmim w=4u l=4u
XCb1_6_18 top b1_6 cap_cmim w=4u l=4u
XCb1_6_19 top b1_6 cap_cmim w=4u l=4u
XCb1_6_20 top b1_6 cap_cmim w=4u l=4u
XCb1_6_21 top b1_6 cap_cmim w=4u l=4u
XCb1_6_22 top b1_6 cap_cmim w=4u l=4u
XCb1_6_23 top b1_6 cap_cmim w=4u l=4u
XCb1_6_24 top b1_6 cap_cmim w=4u l=4u
XCb1_6_25 top b1_6 cap_cmim w=4u l=4u
XCb1_6_26 top b1_6 cap_cmim w=4u l=4u
XCb1_6_27 top b1_6 cap_cmim w=4u l=4u
XCb1_6_28 top b1_6 cap_cmim w=4u l=4u
XCb1_6_29 top b1_6 cap_cmim w=4u l=4u
XCb1_6_30 top b1_6 cap_cmim w=4u l=4u
XCb1_6_31 top b1_6 cap_cmim w=4u l=4u
XCb1_6_32 top b1_6 cap_cmim w=4u l=4u
XCb1_6_33 top b1_6 cap_cmim w=4u l=4u
XCb1_6_34 top b1_6 cap_cmim w=4u l=4u
XCb1_6_35 top b1_6 cap_cmim w=4u l=4u
XCb1_6_36 top b1_6 cap_cmim w=4u l=4u
XCb1_6_37 top b1_6 cap_cmim w=4u l=4u
XCb1_6_38 top b1_6 cap_cmim w=4u l=4u
XCb1_6_39 top b1_6 cap_cmim w=4u l=4u
XCb1_6_40 top b1_6 cap_cmim w=4u l=4u
XCb1_6_41 top b1_6 cap_cmim w=4u l=4u
XCb1_6_42 top b1_6 cap_cmim w=4u l=4u
XCb1_6_43 top b1_6 cap_cmim w=4u l=4u
XCb1_6_44 top b1_6 cap_cmim w=4u l=4u
XCb1_6_45 top b1_6 cap_cmim w=4u l=4u
XCb1_6_46 top b1_6 cap_cmim w=4u l=4u
XCb1_6_47 top b1_6 cap_cmim w=4u l=4u
XCb1_6_48 top b1_6 cap_cmim w=4u l=4u
XCb1_6_49 top b1_6 cap_cmim w=4u l=4u
XCb1_6_50 top b1_6 cap_cmim w=4u l=4u
XCb1_6_51 top b1_6 cap_cmim w=4u l=4u
XCb1_6_52 top b1_6 cap_cmim w=4u l=4u
XCb1_6_53 top b1_6 cap_cmim w=4u l=4u
XCb1_6_54 top b1_6 cap_cmim w=4u l=4u
XCb1_6_55 top b1_6 cap_cmim w=4u l=4u
XCb1_6_56 top b1_6 cap_cmim w=4u l=4u
XCb1_6_57 top b1_6 cap_cmim w=4u l=4u
XCb1_6_58 top b1_6 cap_cmim w=4u l=4u
XCb1_6_59 top b1_6 cap_cmim w=4u l=4u
XCb1_6_60 top b1_6 cap_cmim w=4u l=4u
XCb1_6_61 top b1_6 cap_cmim w=4u l=4u
XCb1_6_62 top b1_6 cap_cmim w=4u l=4u
XCb1_6_63 top b1_6 cap_cmim w=4u l=4u
XCb1_6_64 top b1_6 cap_cmim w=4u l=4u

* b1_7, 64 units
XCb1_7_1 top b1_7 cap_cmim w=4u l=4u
XCb1_7_2 top b1_7 cap_cmim w=4u l=4u
XCb1_7_3 top b1_7 cap_cmim w=4u l=4u
XCb1_7_4 top b1_7 cap_cmim w=4u l=4u
XCb1_7_5 top b1_7 cap_cmim w=4u l=4u
XCb1_7_6 top b1_7 cap_cmim w=4u l=4u
XCb1_7_7 top b1_7 cap_cmim w=4u l=4u
XCb1_7_8 top b1_7 cap_cmim w=4u l=4u
XCb1_7_9 top b1_7 cap_cmim w=4u l=4u
XCb1_7_10 top b1_7 cap_cmim w=4u l=4u
XCb1_7_11 top b1_7 cap_cmim w=4u l=4u
XCb1_7_12 top b1_7 cap_cmim w=4u l=4u
XCb1_7_13 top b1_7 cap_cmim w=4u l=4u
XCb1_7_14 top b1_7 cap_cmim w=4u l=4u
XCb1_7_15 top b1_7 cap_cmim w=4u l=4u
XCb1_7_16 top b1_7 cap_cmim w=4u l=4u
XCb1_7_17 top b1_7 cap_cmim w=4u l=4u
XCb1_7_18 top b1_7 cap_cmim w=4u l=4u
XCb1_7_19 top b1_7 cap_cmim w=4u l=4u
XCb1_7_20 top b1_7 cap_cmim w=4u l=4u
XCb1_7_21 top b1_7 cap_cmim w=4u l=4u
XCb1_7_22 top b1_7 cap_cmim w=4u l=4u
XCb1_7_23 top b1_7 cap_cmim w=4u l=4u
XCb1_7_24 top b1_7 cap_cmim w=4u l=4u
XCb1_7_25 top b1_7 cap_cmim w=4u l=4u
XCb1_7_26 top b1_7 cap_cmim w=4u l=4u
XCb1_7_27 top b1_7 cap_cmim w=4u l=4u
XCb1_7_28 top b1_7 cap_cmim w=4u l=4u
XCb1_7_29 top b1_7 cap_cmim w=4u l=4u
XCb1_7_30 top b1_7 cap_cmim w=4u l=4u
XCb1_7_31 top b1_7 cap_cmim w=4u l=4u
XCb1_7_32 top b1_7 cap_cmim w=4u l=4u
XCb1_7_33 top b1_7 cap_cmim w=4u l=4u
XCb1_7_34 top b1_7 cap_cmim w=4u l=4u
XCb1_7_35 top b1_7 cap_cmim w=4u l=4u
XCb1_7_36 top b1_7 cap_cmim w=4u l=4u
XCb1_7_37 top b1_7 cap_cmim w=4u l=4u
XCb1_7_38 top b1_7 cap_cmim w=4u l=4u
XCb1_7_39 top b1_7 cap_cmim w=4u l=4u
XCb1_7_40 top b1_7 cap_cmim w=4u l=4u
XCb1_7_41 top b1_7 cap_cmim w=4u l=4u
XCb1_7_42 top b1_7 cap_cmim w=4u l=4u
XCb1_7_43 top b1_7 cap_cmim w=4u l=4u
XCb1_7_44 top b1_7 cap_cmim w=4u l=4u
XCb1_7_45 top b1_7 cap_cmim w=4u l=4u
XCb1_7_46 top b1_7 cap_cmim w=4u l=4u
XCb1_7_47 top b1_7 cap_cmim w=4u l=4u
XCb1_7_48 top b1_7 cap_cmim w=4u l=4u
XCb1_7_49 top b1_7 cap_cmim w=4u l=4u
XCb1_7_50 top b1_7 cap_cmim w=4u l=4u
XCb1_7_51 top b1_7 cap_cmim w=4u l=4u
XCb1_7_52 top b1_7 cap_cmim w=4u l=4u
XCb1_7_53 top b1_7 cap_cmim w=4u l=4u
XCb1_7_54 top b1_7 cap_cmim w=4u l=4u
XCb1_7_55 top b1_7 cap_cmim w=4u l=4u
XCb1_7_56 top b1_7 cap_cmim w=4u l=4u
XCb1_7_57 top b1_7 cap_cmim w=4u l=4u
XCb1_7_58 top b1_7 cap_cmim w=4u l=4u
XCb1_7_59 top b1_7 cap_cmim w=4u l=4u
XCb1_7_60 top b1_7 cap_cmim w=4u l=4u
XCb1_7_61 top b1_7 cap_cmim w=4u l=4u
XCb1_7_62 top b1_7 cap_cmim w=4u l=4u
XCb1_7_63 top b1_7 cap_cmim w=4u l=4u
XCb1_7_64 top b1_7 cap_cmim w=4u l=4u

* b1_8, 64 units
XCb1_8_1 top b1_8 cap_cmim w=4u l=4u
XCb1_8_2 top b1_8 cap_cmim w=4u l=4u
XCb1_8_3 top b1_8 cap_cmim w=4u l=4u
XCb1_8_4 top b1_8 cap_cmim w=4u l=4u
XCb1_8_5 top b1_8 cap_cmim w=4u l=4u
XCb1_8_6 top b1_8 cap_cmim w=4u l=4u
XCb1_8_7 top b1_8 cap_cmim w=4u l=4u
XCb1_8_8 top b1_8 cap_cmim w=4u l=4u
XCb1_8_9 top b1_8 cap_cmim w=4u l=4u
XCb1_8_10 top b1_8 cap_cmim w=4u l=4u
XCb1_8_11 top b1_8 cap_cmim w=4u l=4u
XCb1_8_12 top b1_8 cap_cmim w=4u l=4u
XCb1_8_13 top b1_8 cap_cmim w=4u l=4u
XCb1_8_14 top b1_8 cap_cmim w=4u l=4u
XCb1_8_15 top b1_8 cap_cmim w=4u l=4u
XCb1_8_16 top b1_8 cap_cmim w=4u l=4u
XCb1_8_17 top b1_8 cap_cmim w=4u l=4u
XCb1_8_18 top b1_8 cap_cmim w=4u l=4u
XCb1_8_19 top b1_8 cap_cmim w=4u l=4u
XCb1_8_20 top b1_8 cap_cmim w=4u l=4u
XCb1_8_21 top b1_8 cap_cmim w=4u l=4u
XCb1_8_22 top b1_8 cap_cmim w=4u l=4u
XCb1_8_23 top b1_8 cap_cmim w=4u l=4u
XCb1_8_24 top b1_8 cap_cmim w=4u l=4u
XCb1_8_25 top b1_8 cap_cmim w=4u l=4u
XCb1_8_26 top b1_8 cap_cmim w=4u l=4u
XCb1_8_27 top b1_8 cap_cmim w=4u l=4u
XCb1_8_28 top b1_8 cap_cmim w=4u l=4u
XCb1_8_29 top b1_8 cap_cmim w=4u l=4u
XCb1_8_30 top b1_8 cap_cmim w=4u l=4u
XCb1_8_31 top b1_8 cap_cmim w=4u l=4u
XCb1_8_32 top b1_8 cap_cmim w=4u l=4u
XCb1_8_33 top b1_8 cap_cmim w=4u l=4u
XCb1_8_34 top b1_8 cap_cmim w=4u l=4u
XCb1_8_35 top b1_8 cap_cmim w=4u l=4u
XCb1_8_36 top b1_8 cap_cmim w=4u l=4u
XCb1_8_37 top b1_8 cap_cmim w=4u l=4u
XCb1_8_38 top b1_8 cap_cmim w=4u l=4u
XCb1_8_39 top b1_8 cap_cmim w=4u l=4u
XCb1_8_40 top b1_8 cap_cmim w=4u l=4u
XCb1_8_41 top b1_8 cap_cmim w=4u l=4u
XCb1_8_42 top b1_8 cap_cmim w=4u l=4u
XCb1_8_43 top b1_8 cap_cmim w=4u l=4u
XCb1_8_44 top b1_8 cap_cmim w=4u l=4u
XCb1_8_45 top b1_8 cap_cmim w=4u l=4u
XCb1_8_46 top b1_8 cap_cmim w=4u l=4u
XCb1_8_47 top b1_8 cap_cmim w=4u l=4u
XCb1_8_48 top b1_8 cap_cmim w=4u l=4u
XCb1_8_49 top b1_8 cap_cmim w=4u l=4u
XCb1_8_50 top b1_8 cap_cmim w=4u l=4u
XCb1_8_51 top b1_8 cap_cmim w=4u l=4u
XCb1_8_52 top b1_8 cap_cmim w=4u l=4u
XCb1_8_53 top b1_8 cap_cmim w=4u l=4u
XCb1_8_54 top b1_8 cap_cmim w=4u l=4u
XCb1_8_55 top b1_8 cap_cmim w=4u l=4u
XCb1_8_56 top b1_8 cap_cmim w=4u l=4u
XCb1_8_57 top b1_8 cap_cmim w=4u l=4u
XCb1_8_58 top b1_8 cap_cmim w=4u l=4u
XCb1_8_59 top b1_8 cap_cmim w=4u l=4u
XCb1_8_60 top b1_8 cap_cmim w=4u l=4u
XCb1_8_61 top b1_8 cap_cmim w=4u l=4u
XCb1_8_62 top b1_8 cap_cmim w=4u l=4u
XCb1_8_63 top b1_8 cap_cmim w=4u l=4u
XCb1_8_64 top b1_8 cap_cmim w=4u l=4u

* b2_1, 62 units
XCb2_1_1 top b2_1 cap_cmim w=4u l=4u
XCb2_1_2 top b2_1 cap_cmim w=4u l=4u
XCb2_1_3 top b2_1 cap_cmim w=4u l=4u
XCb2_1_4 top b2_1 cap_cmim w=4u l=4u
XCb2_1_5 top b2_1 cap_cmim w=4u l=4u
XCb2_1_6 top b2_1 cap_cmim w=4u l=4u
XCb2_1_7 top b2_1 cap_cmim w=4u l=4u
XCb2_1_8 top b2_1 cap_cmim w=4u l=4u
XCb2_1_9 top b2_1 cap_cmim w=4u l=4u
XCb2_1_10 top b2_1 cap_cmim w=4u l=4u
XCb2_1_11 top b2_1 cap_cmim w=4u l=4u
XCb2_1_12 top b2_1 cap_cmim w=4u l=4u
XCb2_1_13 top b2_1 cap_cmim w=4u l=4u
XCb2_1_14 top b2_1 cap_cmim w=4u l=4u
XCb2_1_15 top b2_1 cap_cmim w=4u l=4u
XCb2_1_16 top b2_1 cap_cmim w=4u l=4u
XCb2_1_17 top b2_1 cap_cmim w=4u l=4u
XCb2_1_18 top b2_1 cap_cmim w=4u l=4u
XCb2_1_19 top b2_1 cap_cmim w=4u l=4u
XCb2_1_20 top b2_1 cap_cmim w=4u l=4u
XCb2_1_21 top b2_1 cap_cmim w=4u l=4u
XCb2_1_22 top b2_1 cap_cmim w=4u l=4u
XCb2_1_23 top b2_1 cap_cmim w=4u l=4u
XCb2_1_24 top b2_1 cap_cmim w=4u l=4u
XCb2_1_25 top b2_1 cap_cmim w=4u l=4u
XCb2_1_26 top b2_1 cap_cmim w=4u l=4u
XCb2_1_27 top b2_1 cap_cmim w=4u l=4u
XCb2_1_28 top b2_1 cap_cmim w=4u l=4u
XCb2_1_29 top b2_1 cap_cmim w=4u l=4u
XCb2_1_30 top b2_1 cap_cmim w=4u l=4u
XCb2_1_31 top b2_1 cap_cmim w=4u l=4u
XCb2_1_32 top b2_1 cap_cmim w=4u l=4u
XCb2_1_33 top b2_1 cap_cmim w=4u l=4u
XCb2_1_34 top b2_1 cap_cmim w=4u l=4u
XCb2_1_35 top b2_1 cap_cmim w=4u l=4u
XCb2_1_36 top b2_1 cap_cmim w=4u l=4u
XCb2_1_37 top b2_1 cap_cmim w=4u l=4u
XCb2_1_38 top b2_1 cap_cmim w=4u l=4u
XCb2_1_39 top b2_1 cap_cmim w=4u l=4u
XCb2_1_40 top b2_1 cap_cmim w=4u l=4u
XCb2_1_41 top b2_1 cap_cmim w=4u l=4u
XCb2_1_42 top b2_1 cap_cmim w=4u l=4u
XCb2_1_43 top b2_1 cap_cmim w=4u l=4u
XCb2_1_44 top b2_1 cap_cmim w=4u l=4u
XCb2_1_45 top b2_1 cap_cmim w=4u l=4u
XCb2_1_46 top b2_1 cap_cmim w=4u l=4u
XCb2_1_47 top b2_1 cap_cmim w=4u l=4u
XCb2_1_48 top b2_1 cap_cmim w=4u l=4u
XCb2_1_49 top b2_1 cap_cmim w=4u l=4u
XCb2_1_50 top b2_1 cap_cmim w=4u l=4u
XCb2_1_51 top b2_1 cap_cmim w=4u l=4u
XCb2_1_52 top b2_1 cap_cmim w=4u l=4u
XCb2_1_53 top b2_1 cap_cmim w=4u l=4u
XCb2_1_54 top b2_1 cap_cmim w=4u l=4u
XCb2_1_55 top b2_1 cap_cmim w=4u l=4u
XCb2_1_56 top b2_1 cap_cmim w=4u l=4u
XCb2_1_57 top b2_1 cap_cmim w=4u l=4u
XCb2_1_58 top b2_1 cap_cmim w=4u l=4u
XCb2_1_59 top b2_1 cap_cmim w=4u l=4u
XCb2_1_60 top b2_1 cap_cmim w=4u l=4u
XCb2_1_61 top b2_1 cap_cmim w=4u l=4u
XCb2_1_62 top b2_1 cap_cmim w=4u l=4u

* b2_2, 62 units
XCb2_2_1 top b2_2 cap_cmim w=4u l=4u
XCb2_2_2 top b2_2 cap_cmim w=4u l=4u
XCb2_2_3 top b2_2 cap_cmim w=4u l=4u
XCb2_2_4 top b2_2 cap_cmim w=4u l=4u
XCb2_2_5 top b2_2 cap_cmim w=4u l=4u
XCb2_2_6 top b2_2 cap_cmim w=4u l=4u
XCb2_2_7 top b2_2 cap_cmim w=4u l=4u
XCb2_2_8 top b2_2 cap_cmim w=4u l=4u
XCb2_2_9 top b2_2 cap_cmim w=4u l=4u
XCb2_2_10 top b2_2 cap_cmim w=4u l=4u
XCb2_2_11 top b2_2 cap_cmim w=4u l=4u
XCb2_2_12 top b2_2 cap_cmim w=4u l=4u
XCb2_2_13 top b2_2 cap_cmim w=4u l=4u
XCb2_2_14 top b2_2 cap_cmim w=4u l=4u
XCb2_2_15 top b2_2 cap_cmim w=4u l=4u
XCb2_2_16 top b2_2 cap_cmim w=4u l=4u
XCb2_2_17 top b2_2 cap_cmim w=4u l=4u
XCb2_2_18 top b2_2 cap_cmim w=4u l=4u
XCb2_2_19 top b2_2 cap_cmim w=4u l=4u
XCb2_2_20 top b2_2 cap_cmim w=4u l=4u
XCb2_2_21 top b2_2 cap_cmim w=4u l=4u
XCb2_2_22 top b2_2 cap_cmim w=4u l=4u
XCb2_2_23 top b2_2 cap_cmim w=4u l=4u
XCb2_2_24 top b2_2 cap_cmim w=4u l=4u
XCb2_2_25 top b2_2 cap_cmim w=4u l=4u
XCb2_2_26 top b2_2 cap_cmim w=4u l=4u
XCb2_2_27 top b2_2 cap_cmim w=4u l=4u
XCb2_2_28 top b2_2 cap_cmim w=4u l=4u
XCb2_2_29 top b2_2 cap_cmim w=4u l=4u
XCb2_2_30 top b2_2 cap_cmim w=4u l=4u
XCb2_2_31 top b2_2 cap_cmim w=4u l=4u
XCb2_2_32 top b2_2 cap_cmim w=4u l=4u
XCb2_2_33 top b2_2 cap_cmim w=4u l=4u
XCb2_2_34 top b2_2 cap_cmim w=4u l=4u
XCb2_2_35 top b2_2 cap_cmim w=4u l=4u
XCb2_2_36 top b2_2 cap_cmim w=4u l=4u
XCb2_2_37 top b2_2 cap_cmim w=4u l=4u
XCb2_2_38 top b2_2 cap_cmim w=4u l=4u
XCb2_2_39 top b2_2 cap_cmim w=4u l=4u
XCb2_2_40 top b2_2 cap_cmim w=4u l=4u
XCb2_2_41 top b2_2 cap_cmim w=4u l=4u
XCb2_2_42 top b2_2 cap_cmim w=4u l=4u
XCb2_2_43 top b2_2 cap_cmim w=4u l=4u
XCb2_2_44 top b2_2 cap_cmim w=4u l=4u
XCb2_2_45 top b2_2 cap_cmim w=4u l=4u
XCb2_2_46 top b2_2 cap_cmim w=4u l=4u
XCb2_2_47 top b2_2 cap_cmim w=4u l=4u
XCb2_2_48 top b2_2 cap_cmim w=4u l=4u
XCb2_2_49 top b2_2 cap_cmim w=4u l=4u
XCb2_2_50 top b2_2 cap_cmim w=4u l=4u
XCb2_2_51 top b2_2 cap_cmim w=4u l=4u
XCb2_2_52 top b2_2 cap_cmim w=4u l=4u
XCb2_2_53 top b2_2 cap_cmim w=4u l=4u
XCb2_2_54 top b2_2 cap_cmim w=4u l=4u
XCb2_2_55 top b2_2 cap_cmim w=4u l=4u
XCb2_2_56 top b2_2 cap_cmim w=4u l=4u
XCb2_2_57 top b2_2 cap_cmim w=4u l=4u
XCb2_2_58 top b2_2 cap_cmim w=4u l=4u
XCb2_2_59 top b2_2 cap_cmim w=4u l=4u
XCb2_2_60 top b2_2 cap_cmim w=4u l=4u
XCb2_2_61 top b2_2 cap_cmim w=4u l=4u
XCb2_2_62 top b2_2 cap_cmim w=4u l=4u

* b2_3, 61 units
XCb2_3_1 top b2_3 cap_cmim w=4u l=4u
XCb2_3_2 top b2_3 cap_cmim w=4u l=4u
XCb2_3_3 top b2_3 cap_cmim w=4u l=4u
XCb2_3_4 top b2_3 cap_cmim w=4u l=4u
XCb2_3_5 top b2_3 cap_cmim w=4u l=4u
XCb2_3_6 top b2_3 cap_cmim w=4u l=4u
XCb2_3_7 top b2_3 cap_cmim w=4u l=4u
XCb2_3_8 top b2_3 cap_cmim w=4u l=4u
XCb2_3_9 top b2_3 cap_cmim w=4u l=4u
XCb2_3_10 top b2_3 cap_cmim w=4u l=4u
XCb2_3_11 top b2_3 cap_cmim w=4u l=4u
XCb2_3_12 top b2_3 cap_cmim w=4u l=4u
XCb2_3_13 top b2_3 cap_cmim w=4u l=4u
XCb2_3_14 top b2_3 cap_cmim w=4u l=4u
XCb2_3_15 top b2_3 cap_cmim w=4u l=4u
XCb2_3_16 top b2_3 cap_cmim w=4u l=4u
XCb2_3_17 top b2_3 cap_cmim w=4u l=4u
XCb2_3_18 top b2_3 cap_cmim w=4u l=4u
XCb2_3_19 top b2_3 cap_cmim w=4u l=4u
XCb2_3_20 top b2_3 cap_cmim w=4u l=4u
XCb2_3_21 top b2_3 cap_cmim w=4u l=4u
XCb2_3_22 top b2_3 cap_cmim w=4u l=4u
XCb2_3_23 top b2_3 cap_cmim w=4u l=4u
XCb2_3_24 top b2_3 cap_cmim w=4u l=4u
XCb2_3_25 top b2_3 cap_cmim w=4u l=4u
XCb2_3_26 top b2_3 cap_cmim w=4u l=4u
XCb2_3_27 top b2_3 cap_cmim w=4u l=4u
XCb2_3_28 top b2_3 cap_cmim w=4u l=4u
XCb2_3_29 top b2_3 cap_cmim w=4u l=4u
XCb2_3_30 top b2_3 cap_cmim w=4u l=4u
XCb2_3_31 top b2_3 cap_cmim w=4u l=4u
XCb2_3_32 top b2_3 cap_cmim w=4u l=4u
XCb2_3_33 top b2_3 cap_cmim w=4u l=4u
XCb2_3_34 top b2_3 cap_cmim w=4u l=4u
XCb2_3_35 top b2_3 cap_cmim w=4u l=4u
XCb2_3_36 top b2_3 cap_cmim w=4u l=4u
XCb2_3_37 top b2_3 cap_cmim w=4u l=4u
XCb2_3_38 top b2_3 cap_cmim w=4u l=4u
XCb2_3_39 top b2_3 cap_cmim w=4u l=4u
XCb2_3_40 top b2_3 cap_cmim w=4u l=4u
XCb2_3_41 top b2_3 cap_cmim w=4u l=4u
XCb2_3_42 top b2_3 cap_cmim w=4u l=4u
XCb2_3_43 top b2_3 cap_cmim w=4u l=4u
XCb2_3_44 top b2_3 cap_cmim w=4u l=4u
XCb2_3_45 top b2_3 cap_cmim w=4u l=4u
XCb2_3_46 top b2_3 cap_cmim w=4u l=4u
XCb2_3_47 top b2_3 cap_cmim w=4u l=4u
XCb2_3_48 top b2_3 cap_cmim w=4u l=4u
XCb2_3_49 top b2_3 cap_cmim w=4u l=4u
XCb2_3_50 top b2_3 cap_cmim w=4u l=4u
XCb2_3_51 top b2_3 cap_cmim w=4u l=4u
XCb2_3_52 top b2_3 cap_cmim w=4u l=4u
XCb2_3_53 top b2_3 cap_cmim w=4u l=4u
XCb2_3_54 top b2_3 cap_cmim w=4u l=4u
XCb2_3_55 top b2_3 cap_cmim w=4u l=4u
XCb2_3_56 top b2_3 cap_cmim w=4u l=4u
XCb2_3_57 top b2_3 cap_cmim w=4u l=4u
XCb2_3_58 top b2_3 cap_cmim w=4u l=4u
XCb2_3_59 top b2_3 cap_cmim w=4u l=4u
XCb2_3_60 top b2_3 cap_cmim w=4u l=4u
XCb2_3_61 top b2_3 cap_cmim w=4u l=4u

* b2_4, 61 units
XCb2_4_1 top b2_4 cap_cmim w=4u l=4u
XCb2_4_2 top b2_4 cap_cmim w=4u l=4u
XCb2_4_3 top b2_4 cap_cmim w=4u l=4u
XCb2_4_4 top b2_4 cap_cmim w=4u l=4u
XCb2_4_5 top b2_4 cap_cmim w=4u l=4u
XCb2_4_6 top b2_4 cap_cmim w=4u l=4u
XCb2_4_7 top b2_4 cap_cmim w=4u l=4u
XCb2_4_8 top b2_4 cap_cmim w=4u l=4u
XCb2_4_9 top b2_4 cap_cmim w=4u l=4u
XCb2_4_10 top b2_4 cap_cmim w=4u l=4u
XCb2_4_11 top b2_4 cap_cmim w=4u l=4u
XCb2_4_12 top b2_4 cap_cmim w=4u l=4u
XCb2_4_13 top b2_4 cap_cmim w=4u l=4u
XCb2_4_14 top b2_4 cap_cmim w=4u l=4u
XCb2_4_15 top b2_4 cap_cmim w=4u l=4u
XCb2_4_16 top b2_4 cap_cmim w=4u l=4u
XCb2_4_17 top b2_4 cap_cmim w=4u l=4u
XCb2_4_18 top b2_4 cap_cmim w=4u l=4u
XCb2_4_19 top b2_4 cap_cmim w=4u l=4u
XCb2_4_20 top b2_4 cap_cmim w=4u l=4u
XCb2_4_21 top b2_4 cap_cmim w=4u l=4u
XCb2_4_22 top b2_4 cap_cmim w=4u l=4u
XCb2_4_23 top b2_4 cap_cmim w=4u l=4u
XCb2_4_24 top b2_4 cap_cmim w=4u l=4u
XCb2_4_25 top b2_4 cap_cmim w=4u l=4u
XCb2_4_26 top b2_4 cap_cmim w=4u l=4u
XCb2_4_27 top b2_4 cap_cmim w=4u l=4u
XCb2_4_28 top b2_4 cap_cmim w=4u l=4u
XCb2_4_29 top b2_4 cap_cmim w=4u l=4u
XCb2_4_30 top b2_4 cap_cmim w=4u l=4u
XCb2_4_31 top b2_4 cap_cmim w=4u l=4u
XCb2_4_32 top b2_4 cap_cmim w=4u l=4u
XCb2_4_33 top b2_4 cap_cmim w=4u l=4u
XCb2_4_34 top b2_4 cap_cmim w=4u l=4u
XCb2_4_35 top b2_4 cap_cmim w=4u l=4u
XCb2_4_36 top b2_4 cap_cmim w=4u l=4u
XCb2_4_37 top b2_4 cap_cmim w=4u l=4u
XCb2_4_38 top b2_4 cap_cmim w=4u l=4u
XCb2_4_39 top b2_4 cap_cmim w=4u l=4u
XCb2_4_40 top b2_4 cap_cmim w=4u l=4u
XCb2_4_41 top b2_4 cap_cmim w=4u l=4u
XCb2_4_42 top b2_4 cap_cmim w=4u l=4u
XCb2_4_43 top b2_4 cap_cmim w=4u l=4u
XCb2_4_44 top b2_4 cap_cmim w=4u l=4u
XCb2_4_45 top b2_4 cap_cmim w=4u l=4u
XCb2_4_46 top b2_4 cap_cmim w=4u l=4u
XCb2_4_47 top b2_4 cap_cmim w=4u l=4u
XCb2_4_48 top b2_4 cap_cmim w=4u l=4u
XCb2_4_49 top b2_4 cap_cmim w=4u l=4u
XCb2_4_50 top b2_4 cap_cmim w=4u l=4u
XCb2_4_51 top b2_4 cap_cmim w=4u l=4u
XCb2_4_52 top b2_4 cap_cmim w=4u l=4u
XCb2_4_53 top b2_4 cap_cmim w=4u l=4u
XCb2_4_54 top b2_4 cap_cmim w=4u l=4u
XCb2_4_55 top b2_4 cap_cmim w=4u l=4u
XCb2_4_56 top b2_4 cap_cmim w=4u l=4u
XCb2_4_57 top b2_4 cap_cmim w=4u l=4u
XCb2_4_58 top b2_4 cap_cmim w=4u l=4u
XCb2_4_59 top b2_4 cap_cmim w=4u l=4u
XCb2_4_60 top b2_4 cap_cmim w=4u l=4u
XCb2_4_61 top b2_4 cap_cmim w=4u l=4u

* b3_1, 57 units
XCb3_1_1 top b3_1 cap_cmim w=4u l=4u
XCb3_1_2 top b3_1 cap_cmim w=4u l=4u
XCb3_1_3 top b3_1 cap_cmim w=4u l=4u
XCb3_1_4 top b3_1 cap_cmim w=4u l=4u
XCb3_1_5 top b3_1 cap_cmim w=4u l=4u
XCb3_1_6 top b3_1 cap_cmim w=4u l=4u
XCb3_1_7 top b3_1 cap_cmim w=4u l=4u
XCb3_1_8 top b3_1 cap_cmim w=4u l=4u
XCb3_1_9 top b3_1 cap_cmim w=4u l=4u
XCb3_1_10 top b3_1 cap_cmim w=4u l=4u
XCb3_1_11 top b3_1 cap_cmim w=4u l=4u
XCb3_1_12 top b3_1 cap_cmim w=4u l=4u
XCb3_1_13 top b3_1 cap_cmim w=4u l=4u
XCb3_1_14 top b3_1 cap_cmim w=4u l=4u
XCb3_1_15 top b3_1 cap_cmim w=4u l=4u
XCb3_1_16 top b3_1 cap_cmim w=4u l=4u
XCb3_1_17 top b3_1 cap_cmim w=4u l=4u
XCb3_1_18 top b3_1 cap_cmim w=4u l=4u
XCb3_1_19 top b3_1 cap_cmim w=4u l=4u
XCb3_1_20 top b3_1 cap_cmim w=4u l=4u
XCb3_1_21 top b3_1 cap_cmim w=4u l=4u
XCb3_1_22 top b3_1 cap_cmim w=4u l=4u
XCb3_1_23 top b3_1 cap_cmim w=4u l=4u
XCb3_1_24 top b3_1 cap_cmim w=4u l=4u
XCb3_1_25 top b3_1 cap_cmim w=4u l=4u
XCb3_1_26 top b3_1 cap_cmim w=4u l=4u
XCb3_1_27 top b3_1 cap_cmim w=4u l=4u
XCb3_1_28 top b3_1 cap_cmim w=4u l=4u
XCb3_1_29 top b3_1 cap_cmim w=4u l=4u
XCb3_1_30 top b3_1 cap_cmim w=4u l=4u
XCb3_1_31 top b3_1 cap_cmim w=4u l=4u
XCb3_1_32 top b3_1 cap_cmim w=4u l=4u
XCb3_1_33 top b3_1 cap_cmim w=4u l=4u
XCb3_1_34 top b3_1 cap_cmim w=4u l=4u
XCb3_1_35 top b3_1 cap_cmim w=4u l=4u
XCb3_1_36 top b3_1 cap_cmim w=4u l=4u
XCb3_1_37 top b3_1 cap_cmim w=4u l=4u
XCb3_1_38 top b3_1 cap_cmim w=4u l=4u
XCb3_1_39 top b3_1 cap_cmim w=4u l=4u
XCb3_1_40 top b3_1 cap_cmim w=4u l=4u
XCb3_1_41 top b3_1 cap_cmim w=4u l=4u
XCb3_1_42 top b3_1 cap_cmim w=4u l=4u
XCb3_1_43 top b3_1 cap_cmim w=4u l=4u
XCb3_1_44 top b3_1 cap_cmim w=4u l=4u
XCb3_1_45 top b3_1 cap_cmim w=4u l=4u
XCb3_1_46 top b3_1 cap_cmim w=4u l=4u
XCb3_1_47 top b3_1 cap_cmim w=4u l=4u
XCb3_1_48 top b3_1 cap_cmim w=4u l=4u
XCb3_1_49 top b3_1 cap_cmim w=4u l=4u
XCb3_1_50 top b3_1 cap_cmim w=4u l=4u
XCb3_1_51 top b3_1 cap_cmim w=4u l=4u
XCb3_1_52 top b3_1 cap_cmim w=4u l=4u
XCb3_1_53 top b3_1 cap_cmim w=4u l=4u
XCb3_1_54 top b3_1 cap_cmim w=4u l=4u
XCb3_1_55 top b3_1 cap_cmim w=4u l=4u
XCb3_1_56 top b3_1 cap_cmim w=4u l=4u
XCb3_1_57 top b3_1 cap_cmim w=4u l=4u

* b3_2, 56 units
XCb3_2_1 top b3_2 cap_cmim w=4u l=4u
XCb3_2_2 top b3_2 cap_cmim w=4u l=4u
XCb3_2_3 top b3_2 cap_cmim w=4u l=4u
XCb3_2_4 top b3_2 cap_cmim w=4u l=4u
XCb3_2_5 top b3_2 cap_cmim w=4u l=4u
XCb3_2_6 top b3_2 cap_cmim w=4u l=4u
XCb3_2_7 top b3_2 cap_cmim w=4u l=4u
XCb3_2_8 top b3_2 cap_cmim w=4u l=4u
XCb3_2_9 top b3_2 cap_cmim w=4u l=4u
XCb3_2_10 top b3_2 cap_cmim w=4u l=4u
XCb3_2_11 top b3_2 cap_cmim w=4u l=4u
XCb3_2_12 top b3_2 cap_cmim w=4u l=4u
XCb3_2_13 top b3_2 cap_cmim w=4u l=4u
XCb3_2_14 top b3_2 cap_cmim w=4u l=4u
XCb3_2_15 top b3_2 cap_cmim w=4u l=4u
XCb3_2_16 top b3_2 cap_cmim w=4u l=4u
XCb3_2_17 top b3_2 cap_cmim w=4u l=4u
XCb3_2_18 top b3_2 cap_cmim w=4u l=4u
XCb3_2_19 top b3_2 cap_cmim w=4u l=4u
XCb3_2_20 top b3_2 cap_cmim w=4u l=4u
XCb3_2_21 top b3_2 cap_cmim w=4u l=4u
XCb3_2_22 top b3_2 cap_cmim w=4u l=4u
XCb3_2_23 top b3_2 cap_cmim w=4u l=4u
XCb3_2_24 top b3_2 cap_cmim w=4u l=4u
XCb3_2_25 top b3_2 cap_cmim w=4u l=4u
XCb3_2_26 top b3_2 cap_cmim w=4u l=4u
XCb3_2_27 top b3_2 cap_cmim w=4u l=4u
XCb3_2_28 top b3_2 cap_cmim w=4u l=4u
XCb3_2_29 top b3_2 cap_cmim w=4u l=4u
XCb3_2_30 top b3_2 cap_cmim w=4u l=4u
XCb3_2_31 top b3_2 cap_cmim w=4u l=4u
XCb3_2_32 top b3_2 cap_cmim w=4u l=4u
XCb3_2_33 top b3_2 cap_cmim w=4u l=4u
XCb3_2_34 top b3_2 cap_cmim w=4u l=4u
XCb3_2_35 top b3_2 cap_cmim w=4u l=4u
XCb3_2_36 top b3_2 cap_cmim w=4u l=4u
XCb3_2_37 top b3_2 cap_cmim w=4u l=4u
XCb3_2_38 top b3_2 cap_cmim w=4u l=4u
XCb3_2_39 top b3_2 cap_cmim w=4u l=4u
XCb3_2_40 top b3_2 cap_cmim w=4u l=4u
XCb3_2_41 top b3_2 cap_cmim w=4u l=4u
XCb3_2_42 top b3_2 cap_cmim w=4u l=4u
XCb3_2_43 top b3_2 cap_cmim w=4u l=4u
XCb3_2_44 top b3_2 cap_cmim w=4u l=4u
XCb3_2_45 top b3_2 cap_cmim w=4u l=4u
XCb3_2_46 top b3_2 cap_cmim w=4u l=4u
XCb3_2_47 top b3_2 cap_cmim w=4u l=4u
XCb3_2_48 top b3_2 cap_cmim w=4u l=4u
XCb3_2_49 top b3_2 cap_cmim w=4u l=4u
XCb3_2_50 top b3_2 cap_cmim w=4u l=4u
XCb3_2_51 top b3_2 cap_cmim w=4u l=4u
XCb3_2_52 top b3_2 cap_cmim w=4u l=4u
XCb3_2_53 top b3_2 cap_cmim w=4u l=4u
XCb3_2_54 top b3_2 cap_cmim w=4u l=4u
XCb3_2_55 top b3_2 cap_cmim w=4u l=4u
XCb3_2_56 top b3_2 cap_cmim w=4u l=4u

* b4_1, 33 units
XCb4_1_1 top b4_1 cap_cmim w=4u l=4u
XCb4_1_2 top b4_1 cap_cmim w=4u l=4u
XCb4_1_3 top b4_1 cap_cmim w=4u l=4u
XCb4_1_4 top b4_1 cap_cmim w=4u l=4u
XCb4_1_5 top b4_1 cap_cmim w=4u l=4u
XCb4_1_6 top b4_1 cap_cmim w=4u l=4u
XCb4_1_7 top b4_1 cap_cmim w=4u l=4u
XCb4_1_8 top b4_1 cap_cmim w=4u l=4u
XCb4_1_9 top b4_1 cap_cmim w=4u l=4u
XCb4_1_10 top b4_1 cap_cmim w=4u l=4u
XCb4_1_11 top b4_1 cap_cmim w=4u l=4u
XCb4_1_12 top b4_1 cap_cmim w=4u l=4u
XCb4_1_13 top b4_1 cap_cmim w=4u l=4u
XCb4_1_14 top b4_1 cap_cmim w=4u l=4u
XCb4_1_15 top b4_1 cap_cmim w=4u l=4u
XCb4_1_16 top b4_1 cap_cmim w=4u l=4u
XCb4_1_17 top b4_1 cap_cmim w=4u l=4u
XCb4_1_18 top b4_1 cap_cmim w=4u l=4u
XCb4_1_19 top b4_1 cap_cmim w=4u l=4u
XCb4_1_20 top b4_1 cap_cmim w=4u l=4u
XCb4_1_21 top b4_1 cap_cmim w=4u l=4u
XCb4_1_22 top b4_1 cap_cmim w=4u l=4u
XCb4_1_23 top b4_1 cap_cmim w=4u l=4u
XCb4_1_24 top b4_1 cap_cmim w=4u l=4u
XCb4_1_25 top b4_1 cap_cmim w=4u l=4u
XCb4_1_26 top b4_1 cap_cmim w=4u l=4u
XCb4_1_27 top b4_1 cap_cmim w=4u l=4u
XCb4_1_28 top b4_1 cap_cmim w=4u l=4u
XCb4_1_29 top b4_1 cap_cmim w=4u l=4u
XCb4_1_30 top b4_1 cap_cmim w=4u l=4u
XCb4_1_31 top b4_1 cap_cmim w=4u l=4u
XCb4_1_32 top b4_1 cap_cmim w=4u l=4u
XCb4_1_33 top b4_1 cap_cmim w=4u l=4u

* b4_2, 32 units
XCb4_2_1 top b4_2 cap_cmim w=4u l=4u
XCb4_2_2 top b4_2 cap_cmim w=4u l=4u
XCb4_2_3 top b4_2 cap_cmim w=4u l=4u
XCb4_2_4 top b4_2 cap_cmim w=4u l=4u
XCb4_2_5 top b4_2 cap_cmim w=4u l=4u
XCb4_2_6 top b4_2 cap_cmim w=4u l=4u
XCb4_2_7 top b4_2 cap_cmim w=4u l=4u
XCb4_2_8 top b4_2 cap_cmim w=4u l=4u
XCb4_2_9 top b4_2 cap_cmim w=4u l=4u
XCb4_2_10 top b4_2 cap_cmim w=4u l=4u
XCb4_2_11 top b4_2 cap_cmim w=4u l=4u
XCb4_2_12 top b4_2 cap_cmim w=4u l=4u
XCb4_2_13 top b4_2 cap_cmim w=4u l=4u
XCb4_2_14 top b4_2 cap_cmim w=4u l=4u
XCb4_2_15 top b4_2 cap_cmim w=4u l=4u
XCb4_2_16 top b4_2 cap_cmim w=4u l=4u
XCb4_2_17 top b4_2 cap_cmim w=4u l=4u
XCb4_2_18 top b4_2 cap_cmim w=4u l=4u
XCb4_2_19 top b4_2 cap_cmim w=4u l=4u
XCb4_2_20 top b4_2 cap_cmim w=4u l=4u
XCb4_2_21 top b4_2 cap_cmim w=4u l=4u
XCb4_2_22 top b4_2 cap_cmim w=4u l=4u
XCb4_2_23 top b4_2 cap_cmim w=4u l=4u
XCb4_2_24 top b4_2 cap_cmim w=4u l=4u
XCb4_2_25 top b4_2 cap_cmim w=4u l=4u
XCb4_2_26 top b4_2 cap_cmim w=4u l=4u
XCb4_2_27 top b4_2 cap_cmim w=4u l=4u
XCb4_2_28 top b4_2 cap_cmim w=4u l=4u
XCb4_2_29 top b4_2 cap_cmim w=4u l=4u
XCb4_2_30 top b4_2 cap_cmim w=4u l=4u
XCb4_2_31 top b4_2 cap_cmim w=4u l=4u
XCb4_2_32 top b4_2 cap_cmim w=4u l=4u

* b5, 37 units
XCb5_1 top b5 cap_cmim w=4u l=4u
XCb5_2 top b5 cap_cmim w=4u l=4u
XCb5_3 top b5 cap_cmim w=4u l=4u
XCb5_4 top b5 cap_cmim w=4u l=4u
XCb5_5 top b5 cap_cmim w=4u l=4u
XCb5_6 top b5 cap_cmim w=4u l=4u
XCb5_7 top b5 cap_cmim w=4u l=4u
XCb5_8 top b5 cap_cmim w=4u l=4u
XCb5_9 top b5 cap_cmim w=4u l=4u
XCb5_10 top b5 cap_cmim w=4u l=4u
XCb5_11 top b5 cap_cmim w=4u l=4u
XCb5_12 top b5 cap_cmim w=4u l=4u
XCb5_13 top b5 cap_cmim w=4u l=4u
XCb5_14 top b5 cap_cmim w=4u l=4u
XCb5_15 top b5 cap_cmim w=4u l=4u
XCb5_16 top b5 cap_cmim w=4u l=4u
XCb5_17 top b5 cap_cmim w=4u l=4u
XCb5_18 top b5 cap_cmim w=4u l=4u
XCb5_19 top b5 cap_cmim w=4u l=4u
XCb5_20 top b5 cap_cmim w=4u l=4u
XCb5_21 top b5 cap_cmim w=4u l=4u
XCb5_22 top b5 cap_cmim w=4u l=4u
XCb5_23 top b5 cap_cmim w=4u l=4u
XCb5_24 top b5 cap_cmim w=4u l=4u
XCb5_25 top b5 cap_cmim w=4u l=4u
XCb5_26 top b5 cap_cmim w=4u l=4u
XCb5_27 top b5 cap_cmim w=4u l=4u
XCb5_28 top b5 cap_cmim w=4u l=4u
XCb5_29 top b5 cap_cmim w=4u l=4u
XCb5_30 top b5 cap_cmim w=4u l=4u
XCb5_31 top b5 cap_cmim w=4u l=4u
XCb5_32 top b5 cap_cmim w=4u l=4u
XCb5_33 top b5 cap_cmim w=4u l=4u
XCb5_34 top b5 cap_cmim w=4u l=4u
XCb5_35 top b5 cap_cmim w=4u l=4u
XCb5_36 top b5 cap_cmim w=4u l=4u
XCb5_37 top b5 cap_cmim w=4u l=4u

* b6, 21 units
XCb6_1 top b6 cap_cmim w=4u l=4u
XCb6_2 top b6 cap_cmim w=4u l=4u
XCb6_3 top b6 cap_cmim w=4u l=4u
XCb6_4 top b6 cap_cmim w=4u l=4u
XCb6_5 top b6 cap_cmim w=4u l=4u
XCb6_6 top b6 cap_cmim w=4u l=4u
XCb6_7 top b6 cap_cmim w=4u l=4u
XCb6_8 top b6 cap_cmim w=4u l=4u
XCb6_9 top b6 cap_cmim w=4u l=4u
XCb6_10 top b6 cap_cmim w=4u l=4u
XCb6_11 top b6 cap_cmim w=4u l=4u
XCb6_12 top b6 cap_cmim w=4u l=4u
XCb6_13 top b6 cap_cmim w=4u l=4u
XCb6_14 top b6 cap_cmim w=4u l=4u
XCb6_15 top b6 cap_cmim w=4u l=4u
XCb6_16 top b6 cap_cmim w=4u l=4u
XCb6_17 top b6 cap_cmim w=4u l=4u
XCb6_18 top b6 cap_cmim w=4u l=4u
XCb6_19 top b6 cap_cmim w=4u l=4u
XCb6_20 top b6 cap_cmim w=4u l=4u
XCb6_21 top b6 cap_cmim w=4u l=4u

* b7, 13 units
XCb7_1 top b7 cap_cmim w=4u l=4u
XCb7_2 top b7 cap_cmim w=4u l=4u
XCb7_3 top b7 cap_cmim w=4u l=4u
XCb7_4 top b7 cap_cmim w=4u l=4u
XCb7_5 top b7 cap_cmim w=4u l=4u
XCb7_6 top b7 cap_cmim w=4u l=4u
XCb7_7 top b7 cap_cmim w=4u l=4u
XCb7_8 top b7 cap_cmim w=4u l=4u
XCb7_9 top b7 cap_cmim w=4u l=4u
XCb7_10 top b7 cap_cmim w=4u l=4u
XCb7_11 top b7 cap_cmim w=4u l=4u
XCb7_12 top b7 cap_cmim w=4u l=4u
XCb7_13 top b7 cap_cmim w=4u l=4u

* b8, 7 units
XCb8_1 top b8 cap_cmim w=4u l=4u
XCb8_2 top b8 cap_cmim w=4u l=4u
XCb8_3 top b8 cap_cmim w=4u l=4u
XCb8_4 top b8 cap_cmim w=4u l=4u
XCb8_5 top b8 cap_cmim w=4u l=4u
XCb8_6 top b8 cap_cmim w=4u l=4u
XCb8_7 top b8 cap_cmim w=4u l=4u

* b9, 4 units
XCb9_1 top b9 cap_cmim w=4u l=4u
XCb9_2 top b9 cap_cmim w=4u l=4u
XCb9_3 top b9 cap_cmim w=4u l=4u
XCb9_4 top b9 cap_cmim w=4u l=4u

* b10, 2 units
XCb10_1 top b10 cap_cmim w=4u l=4u
XCb10_2 top b10 cap_cmim w=4u l=4u

* b11, 2 units
XCb11_1 top b11 cap_cmim w=4u l=4u
XCb11_2 top b11 cap_cmim w=4u l=4u

* b12, 1 units
XCb12_1 top b12 cap_cmim w=4u l=4u

* bt, 1 units
XCbt_1 top bt cap_cmim w=4u l=4u

* dummy ring, both plates on vss
XD1 vss vss cap_cmim w=4u l=4u
XD2 vss vss cap_cmim w=4u l=4u
XD3 vss vss cap_cmim w=4u l=4u
XD4 vss vss cap_cmim w=4u l=4u
XD5 vss vss cap_cmim w=4u l=4u
XD6 vss vss cap_cmim w=4u l=4u
XD7 vss vss cap_cmim w=4u l=4u
XD8 vss vss cap_cmim w=4u l=4u
XD9 vss vss cap_cmim w=4u l=4u
XD10 vss vss cap_cmim w=4u l=4u
XD11 vss vss cap_cmim w=4u l=4u
XD12 vss vss cap_cmim w=4u l=4u
XD13 vss vss cap_cmim w=4u l=4u
XD14 vss vss cap_cmim w=4u l=4u
XD15 vss vss cap_cmim w=4u l=4u
XD16 vss vss cap_cmim w=4u l=4u
XD17 vss vss cap_cmim w=4u l=4u
XD18 vss vss cap_cmim w=4u l=4u
XD19 vss vss cap_cmim w=4u l=4u
XD20 vss vss cap_cmim w=4u l=4u
XD21 vss vss cap_cmim w=4u l=4u
XD22 vss vss cap_cmim w=4u l=4u
XD23 vss vss cap_cmim w=4u l=4u
XD24 vss vss cap_cmim w=4u l=4u
XD25 vss vss cap_cmim w=4u l=4u
XD26 vss vss cap_cmim w=4u l=4u
XD27 vss vss cap_cmim w=4u l=4u
XD28 vss vss cap_cmim w=4u l=4u
XD29 vss vss cap_cmim w=4u l=4u
XD30 vss vss cap_cmim w=4u l=4u
XD31 vss vss cap_cmim w=4u l=4u
XD32 vss vss cap_cmim w=4u l=4u
XD33 vss vss cap_cmim w=4u l=4u
XD34 vss vss cap_cmim w=4u l=4u
XD35 vss vss cap_cmim w=4u l=4u
XD36 vss vss cap_cmim w=4u l=4u
XD37 vss vss cap_cmim w=4u l=4u
XD38 vss vss cap_cmim w=4u l=4u
XD39 vss vss cap_cmim w=4u l=4u
XD40 vss vss cap_cmim w=4u l=4u
XD41 vss vss cap_cmim w=4u l=4u
XD42 vss vss cap_cmim w=4u l=4u
XD43 vss vss cap_cmim w=4u l=4u
XD44 vss vss cap_cmim w=4u l=4u
XD45 vss vss cap_cmim w=4u l=4u
XD46 vss vss cap_cmim w=4u l=4u
XD47 vss vss cap_cmim w=4u l=4u
XD48 vss vss cap_cmim w=4u l=4u
XD49 vss vss cap_cmim w=4u l=4u
XD50 vss vss cap_cmim w=4u l=4u
XD51 vss vss cap_cmim w=4u l=4u
XD52 vss vss cap_cmim w=4u l=4u
XD53 vss vss cap_cmim w=4u l=4u
XD54 vss vss cap_cmim w=4u l=4u
XD55 vss vss cap_cmim w=4u l=4u
XD56 vss vss cap_cmim w=4u l=4u
XD57 vss vss cap_cmim w=4u l=4u
XD58 vss vss cap_cmim w=4u l=4u
XD59 vss vss cap_cmim w=4u l=4u
XD60 vss vss cap_cmim w=4u l=4u
XD61 vss vss cap_cmim w=4u l=4u
XD62 vss vss cap_cmim w=4u l=4u
XD63 vss vss cap_cmim w=4u l=4u
XD64 vss vss cap_cmim w=4u l=4u
XD65 vss vss cap_cmim w=4u l=4u
XD66 vss vss cap_cmim w=4u l=4u
XD67 vss vss cap_cmim w=4u l=4u
XD68 vss vss cap_cmim w=4u l=4u
XD69 vss vss cap_cmim w=4u l=4u
XD70 vss vss cap_cmim w=4u l=4u
XD71 vss vss cap_cmim w=4u l=4u
XD72 vss vss cap_cmim w=4u l=4u
XD73 vss vss cap_cmim w=4u l=4u
XD74 vss vss cap_cmim w=4u l=4u
XD75 vss vss cap_cmim w=4u l=4u
XD76 vss vss cap_cmim w=4u l=4u
XD77 vss vss cap_cmim w=4u l=4u
XD78 vss vss cap_cmim w=4u l=4u
XD79 vss vss cap_cmim w=4u l=4u
XD80 vss vss cap_cmim w=4u l=4u
XD81 vss vss cap_cmim w=4u l=4u
XD82 vss vss cap_cmim w=4u l=4u
XD83 vss vss cap_cmim w=4u l=4u
XD84 vss vss cap_cmim w=4u l=4u
XD85 vss vss cap_cmim w=4u l=4u
XD86 vss vss cap_cmim w=4u l=4u
XD87 vss vss cap_cmim w=4u l=4u
XD88 vss vss cap_cmim w=4u l=4u
XD89 vss vss cap_cmim w=4u l=4u
XD90 vss vss cap_cmim w=4u l=4u
XD91 vss vss cap_cmim w=4u l=4u
XD92 vss vss cap_cmim w=4u l=4u
XD93 vss vss cap_cmim w=4u l=4u
XD94 vss vss cap_cmim w=4u l=4u
XD95 vss vss cap_cmim w=4u l=4u
XD96 vss vss cap_cmim w=4u l=4u
XD97 vss vss cap_cmim w=4u l=4u
XD98 vss vss cap_cmim w=4u l=4u
XD99 vss vss cap_cmim w=4u l=4u
XD100 vss vss cap_cmim w=4u l=4u
XD101 vss vss cap_cmim w=4u l=4u
XD102 vss vss cap_cmim w=4u l=4u
XD103 vss vss cap_cmim w=4u l=4u
XD104 vss vss cap_cmim w=4u l=4u
XD105 vss vss cap_cmim w=4u l=4u
XD106 vss vss cap_cmim w=4u l=4u
XD107 vss vss cap_cmim w=4u l=4u
XD108 vss vss cap_cmim w=4u l=4u
XD109 vss vss cap_cmim w=4u l=4u
XD110 vss vss cap_cmim w=4u l=4u
XD111 vss vss cap_cmim w=4u l=4u
XD112 vss vss cap_cmim w=4u l=4u
XD113 vss vss cap_cmim w=4u l=4u
XD114 vss vss cap_cmim w=4u l=4u
XD115 vss vss cap_cmim w=4u l=4u
XD116 vss vss cap_cmim w=4u l=4u
XD117 vss vss cap_cmim w=4u l=4u
XD118 vss vss cap_cmim w=4u l=4u
XD119 vss vss cap_cmim w=4u l=4u
XD120 vss vss cap_cmim w=4u l=4u
XD121 vss vss cap_cmim w=4u l=4u
XD122 vss vss cap_cmim w=4u l=4u
XD123 vss vss cap_cmim w=4u l=4u
XD124 vss vss cap_cmim w=4u l=4u
XD125 vss vss cap_cmim w=4u l=4u
XD126 vss vss cap_cmim w=4u l=4u
XD127 vss vss cap_cmim w=4u l=4u
XD128 vss vss cap_cmim w=4u l=4u
XD129 vss vss cap_cmim w=4u l=4u
XD130 vss vss cap_cmim w=4u l=4u
XD131 vss vss cap_cmim w=4u l=4u
XD132 vss vss cap_cmim w=4u l=4u
.ends cdac_array
