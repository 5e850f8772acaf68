* A transistor of no width

.subckt cdl_no_width d g s b
XM1 d g s b sg13_lv_nmos w=0 l=0.13u
.ends cdl_no_width
