* One MiM unit of the KLayout LVS tests

.subckt lvs_cap top bot
XC1 top bot cap_cmim w=4u l=4u
.ends lvs_cap
