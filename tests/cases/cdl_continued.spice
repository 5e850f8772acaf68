* A transistor line continued on the next

.subckt cdl_continued d g s b
XM1 d g s b sg13_lv_nmos
+ w=1u l=0.13u
.ends cdl_continued
