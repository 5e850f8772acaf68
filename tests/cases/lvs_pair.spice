* Two lvs_cap units on one top plate

.subckt lvs_pair top b1 b2
X1 top b1 lvs_cap
X2 top b2 lvs_cap
.ends lvs_pair
