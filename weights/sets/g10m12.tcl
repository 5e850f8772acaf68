# Design set of the CDAC: the generalized 10-bit 12-step column of Table 1 in
# "SAR ADC Algorithm with Redundancy and Digital Error Correction".
N 10
M 12
r 0
p {512 246 113 65 37 21 13 7 4 2 2 1}
q {20 40 23 14 9 4 3 2 2 0 0 0}
units 1024
termination 1
