* A subcircuit parameter written with spaces around the equals sign

.subckt cdl_parameter d g s b w = 1u
XM1 d g s b sg13_lv_nmos w=1u l=0.13u
.ends cdl_parameter
