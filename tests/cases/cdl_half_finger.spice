* A finger count that is no whole number

.subckt cdl_half_finger d g s b
XM1 d g s b sg13_lv_nmos w=1u l=0.13u ng=1.5
.ends cdl_half_finger
