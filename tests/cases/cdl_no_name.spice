* A subcircuit line without a name

.subckt
XM1 d g s b sg13_lv_nmos w=1u l=0.13u
.ends
