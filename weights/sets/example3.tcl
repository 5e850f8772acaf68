# Example 3 (5-bit, 6-step) of "SAR ADC Algorithm with Redundancy and Digital
# Error Correction", Sections 5 and 7.
N 5
M 6
r 0
p {16 7 4 2 1 1}
q {2 1 1 1 0 0}
