* Finger counts and multiplicities of 1 and 2

.subckt cdl_counts d g s b top bot
XM1 d g s b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2 d g s b sg13_lv_pmos w=2u l=0.13u ng=2 m=2
XC1 top bot cap_cmim w=4u l=4u m=1
XC2 top bot cap_cmim w=4u l=4u m=2
.ends cdl_counts
