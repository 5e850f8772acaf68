* A transistor of no fingers

.subckt cdl_no_fingers d g s b
XM1 d g s b sg13_lv_nmos w=1u l=0.13u ng=0
.ends cdl_no_fingers
