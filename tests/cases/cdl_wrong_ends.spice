* An .ends that names another subcircuit

.subckt cdl_wrong_ends d g s b
XM1 d g s b sg13_lv_nmos w=1u l=0.13u
.ends cdl_other
