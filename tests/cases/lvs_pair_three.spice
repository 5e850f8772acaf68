* lvs_pair with a third unit on b2

.subckt lvs_pair top b1 b2
X1 top b1 lvs_cap
X2 top b2 lvs_cap
X3 top b2 lvs_cap
.ends lvs_pair
