* An instance name with an equals sign in it

.subckt cdl_name_value d g s b
XM1=2 d g s b sg13_lv_nmos w=1u l=0.13u
.ends cdl_name_value
