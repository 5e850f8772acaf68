N 5
M 6
r 0
p {16 7 4 2 1 1}
q {2 1 1 1 0 0}
units 32
