* A MiM unit without its length

.subckt cdl_no_length top bot
XC1 top bot cap_cmim w=4u
.ends cdl_no_length
