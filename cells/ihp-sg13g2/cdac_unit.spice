* One MiM unit of the CDAC array

.subckt cdac_unit top bot
XC1 top bot cap_cmim w=4u l=4u
.ends cdac_unit
