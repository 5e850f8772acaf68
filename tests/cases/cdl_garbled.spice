* A parameter after the model that is no key=value

.subckt cdl_garbled d g s b
XM1 d g s b sg13_lv_nmos w=1u l
.ends cdl_garbled
