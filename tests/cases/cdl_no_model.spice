* An instance of no nets and no model

.subckt cdl_no_model d g s b
XM1 w=1u l=0.13u
.ends cdl_no_model
