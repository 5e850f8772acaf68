* A transistor with three nets

.subckt cdl_nets d g s
XM1 d g s sg13_lv_nmos w=1u l=0.13u
.ends cdl_nets
