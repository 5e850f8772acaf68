* A subcircuit without its .ends

.subckt cdl_open top bot
XC1 top bot cap_cmim w=4u l=4u
