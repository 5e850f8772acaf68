* An ideal capacitor, which is no X instance

.subckt cdl_element top bot
C1 top bot 10f
.ends cdl_element
