* lvs_row without its PMOS

.subckt lvs_row in out vdd vss
XMN out in vss vss sg13_lv_nmos w=2u l=0.13u ng=2
.ends lvs_row
