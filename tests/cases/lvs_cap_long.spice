* lvs_cap with a plate 1 um longer than drawn

.subckt lvs_cap top bot
XC1 top bot cap_cmim w=4u l=5u
.ends lvs_cap
