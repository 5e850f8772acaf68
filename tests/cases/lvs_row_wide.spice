* lvs_row with the NMOS 0.5 um wider than drawn

.subckt lvs_row in out vdd vss
XMN out in vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2
XMP out in vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends lvs_row
