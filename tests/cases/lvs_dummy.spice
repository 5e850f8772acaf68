* A MiM unit and a dummy unit with both plates on vss

.subckt lvs_dummy top bot vss
XC1 top bot cap_cmim w=4u l=4u
XD1 vss vss cap_cmim w=4u l=4u
.ends lvs_dummy
