* A width that is no number

.subckt cdl_value d g s b
XM1 d g s b sg13_lv_nmos w=one l=0.13u
.ends cdl_value
