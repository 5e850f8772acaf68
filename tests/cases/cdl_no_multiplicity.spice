* A transistor placed no times

.subckt cdl_no_multiplicity d g s b
XM1 d g s b sg13_lv_nmos w=1u l=0.13u m=0
.ends cdl_no_multiplicity
