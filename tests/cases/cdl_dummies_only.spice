* Dummy units alone

.subckt cdl_dummies_only vss
XD1 vss vss cap_cmim w=4u l=4u
XD2 vss vss cap_cmim w=4u l=4u
.ends cdl_dummies_only
