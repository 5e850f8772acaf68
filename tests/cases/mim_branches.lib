* cap_cmim stand-in whose branches give 1, 2, 3 and 4 times the kit's unit
.param corner=1
.if (corner == 1)
.param cap_carea=1.5e-15
.else
.param cap_carea=3e-15
.endif
.model cmim_core c (tc1=3.6e-6 tc2=2e-9 tnom=27 cj=cap_carea cjsw=40e-18)

.subckt cap_cmim plus minus
.param l=7u
.param w=7u
.param sf=1e-6
.param ic=1e10
r1 plus 1 r=55m
.if (ic>1e9)
c1 1 minus cmim_core l=l/sf w=w/sf scale=1
.elseif (ic>0)
c1 1 minus cmim_core l=l/sf w=w/sf scale=2
.else
.if (ic<-1)
c1 1 minus cmim_core l=l/sf w=w/sf m=4
.else
c1 1 minus cmim_core l=l/sf w=w/sf scale=1.5 m=2
.endif
.endif
.ends cap_cmim
