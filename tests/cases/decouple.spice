* Coupling capacitors around the 1 fF bound of ::cdacbench::decouple (hand-written)
.subckt cdac top vrefp vrefn vcm b1 b2 g1 vdd vss
* the wiring of vcm and of b1, each joined to its net by a resistor
R1 vcm vcm__1 0.5
R2 b1 b1__1 1
* just under, at and just over the bound, between two slices
C1 b1__1 b2 0.99f
C2 b1 b2 1f
C3 b2 b1__1 1.01e-15
* small couplings to top and to the wiring of vcm, in both orders
C4 top b1 0.1f
C5 b2 top 0.1f
C6 vcm__1 g1 0.2f
C7 g1 vcm__1 0.2f
* to ground, and with c= and a continuation line
C8 g1 0 0.3f
C9 g1 b2 c=0.5f
C10 b1__1
+ g1 5e-16
.ends cdac
