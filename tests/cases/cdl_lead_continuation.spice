* A continuation before any line

+ d g s b
.subckt cdl_lead_continuation d g s b
XM1 d g s b sg13_lv_nmos w=1u l=0.13u
.ends cdl_lead_continuation
