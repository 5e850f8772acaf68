* A MiM unit placed no times

.subckt cdl_no_units top bot
XC1 top bot cap_cmim w=4u l=4u m=0
.ends cdl_no_units
