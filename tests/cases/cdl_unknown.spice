* A device that the deck does not extract

.subckt cdl_unknown a b
XR1 a b rppd w=0.5u l=2u
.ends cdl_unknown
