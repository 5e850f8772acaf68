# Weights

The `weights` package holds the redundant SAR algorithm of "SAR ADC Algorithm with Redundancy and Digital Error Correction" (Sections 5 to 7 and the Appendix). It reads a weight set, recomputes the redundancy q(k) by Eq. (5) and checks the set against the paper's equations. It also holds the behavioural conversion loop and the linearity measurement that the linearity and codes benches use. It is plain Tcl 8.6 and needs no Magic.

```tcl
lappend auto_path [file join $root weights]
package require weights
set design [weights::design]    ;# weights/sets/g10m12.tcl, read and checked
```

Every generator takes the design set from `weights/sets/g10m12.tcl` through `weights::design`, which raises an error naming each failed check, so a broken set stops the build.

## Set files

A set file is a list of keys and values. Lines that start with `#` are comments. Numbers are decimal integers, so `065`, `0x41` and `5.0` are refused.

| key | meaning |
|---|---|
| N | resolution in bits |
| M | number of steps |
| r | over-range in LSB, as declared for the set |
| p | p(1) to p(M) |
| q | q(1) to q(M) as the reference prints them |
| units | unit count of the array (CDAC sets only) |
| termination | termination units (CDAC sets only) |

```
N 10
M 12
r 0
p {512 246 113 65 37 21 13 7 4 2 2 1}
q {20 40 23 14 9 4 3 2 2 0 0 0}
units 1024
termination 1
```

We keep two sets in `weights/sets/`: `g10m12.tcl`, the design set (the generalized 10-bit 12-step column of Table 1), and `example3.tcl`, the 5-bit 6-step set of Example 3.

A missing file, an unbalanced brace, an unknown or repeated key, a missing key, a list of the wrong length or a value that is not an integer stops the read with the file name and the offending value.

## Checks

q(k) is recomputed by Eq. (5), with q(M) = 0 because Eq. (5) has no term for the last step. Every check is run and every failure is reported.

| check | message on failure (example) |
|---|---|
| Eq. (3), p(1) = 2^(N-1) | `Eq. (3): p(1) = 17 != 2^(N-1) = 16` |
| Eq. (4) with the declared r | `Eq. (4): sum of p(k) = 1033 != 2^N - 1 + r = 1023 + 0` |
| Eq. (6) with the recomputed q(k) and the declared r | `Eq. (6): 3052 + 0 != 3072 (sum of 2^k q(k) plus 2r against 2^M - 2^N)` |
| every recomputed q(k) is 0 or more | `Eq. (5): q(1) = -1 is negative` |
| every recomputed q(k) equals the declared one | `Eq. (5): q(2) = 1 recomputed, 2 declared` |
| CDAC sets: sum of p(k) plus termination equals the unit count | `unit count: sum of p(k) + termination = 1023 + 1 != 1025 units` |

Eq. (6) must take the declared r. By the Appendix it is an identity once Eq. (3) holds and r is taken from Eq. (4), so it could never fail. For the same reason an error in one of Eq. (3), (4) and (6) always shows in a second one.

```
tclsh weights/check.tcl weights/sets/g10m12.tcl
```

prints `PASS file` or one `FAIL file: message` line a failure, and exits 1 when any set fails or cannot be read.

## Behavioural loop

`weights::convert x W p ?wrong?` converts an input x in LSB with the DAC's own weights W(k) and decodes with the design weights p(k) by Eq. (2). The references are

Vref(1) = W(1), Vref(k) = W(1) + sum over i = 2..k of s(i-1) W(i),

and d(k) = 1 when x > Vref(k), as in the paper. `wrong` lists steps whose decision is inverted. The result is the code, the decisions and the references.

`weights::convert_vcm x g p ?wrong?` is the form for the codes bench. With top-plate sampling a parasitic scales every move by g but not the sampled input, so the transfer pivots at Vcm, 2^N LSB above Vrefn:

Vref(k) = 2^N - g p(1) + g sum over i = 2..k of s(i-1) p(i).

Code c then starts at x = 2^N - g (2^N - c).

## Linearity

`weights::linearity W p` measures each code's width in two ways and reports DNL and INL by the endpoint method for both.

- Exact: the loop is run on intervals of the input instead of one input. Every node of the decision tree holds the inputs that reach it and splits them at its Vref(k), so the 4096 leaves give every interval of every code. A code's width is the sum of its intervals.
- Ramp: 4096 points over the converter's own full scale, from half a code below its first transition to half a code above its last, each converted by `weights::code`. A code's width is the number of points that land in it (code density).

Both normalise by the endpoint width, the distance from the top of the lowest code to the bottom of the highest code over the 1022 codes between them. A step k >= 2 heavier than its design weight folds the transfer back, so one code can own two intervals of the input. Total width and code density count both, and a search for the first crossing of each code does not. With W(2) = 246.1 codes 511 and 512 are each 1.1 LSB wide (DNL 0.0998), where the first crossings read 0.2.

| figure | from |
|---|---|
| dnl_lsb | worst abs DNL of the ramp |
| dnl_exact_lsb | worst abs DNL of the total widths |
| inl_lsb | worst abs INL of the ramp |
| inl_exact_lsb | worst abs INL of the total widths (library only) |
| dnl_met | 1 when dnl_lsb and dnl_exact_lsb are both 0.5 or less |

Note that the ramp has a floor. An average code holds 4095/1023 = 4.003 points, so an ideal set reads 0.249 LSB of DNL and 0.167 LSB of INL on the ramp, and a code narrower than 0.75 LSB can catch three points instead of four. The set with W(12) = 0.7 has a true DNL of 0.301 LSB and reads -0.5002 at code 1 on the ramp, so it fails the ramp figure while the exact figure meets the 0.5 limit. Both cases are kept in `tests/weights_linearity.test`.

```
tclsh weights/linearity.tcl WEIGHTS ?SETFILE?
```

prints, for W(2) = 245.7 (`tests/cases/weights_w2_low.txt`),

```
dnl_lsb = 0.250367
dnl_exact_lsb = 0.299589
inl_lsb = 0.314425
dnl_met = 1
```

The set defaults to the design set. The weights file holds one W(k) in LSB a line, W(1) first, exactly M values. Blank lines and lines that start with `#` are skipped. Any other line must be one decimal number (`245.7`, `2.457e2`), so a unit after the number, `nan` or `inf` fails. The command exits 1 with a message on stderr when a file is missing or unreadable or the set fails its checks. Exit 0 only means the figures were measured, and dnl_met says whether they pass.

## Reference fixtures

`tests/fixtures/extract_sets.tcl REFERENCES` reads the converted reference text and writes one set file a column into `tests/fixtures/`: the generalized columns of Tables 1 to 8, and the Fibonacci and Lucas sets of "SAR ADC Algorithm with Redundancy Based on Fibonacci Sequence". It finds each document by the title on its first line. Cells are copied as printed, never corrected. CI uses the committed fixtures and never reads the references.

Neither reference prints the over-range of these sets, so r is declared as the value Eq. (6) gives for the reference's own q(k). For the tables it is 0 throughout. For the slide sets, q(k) follows the slides' rule (F(M-k-1) and L(M-k-2)), with 0 where the rule's index falls below 0 and for q(M), and N follows from p(1) = 2^(N-1).

Two columns fail and are kept as listed misses:

- Table 8 prints p(2) = 16366, which is Table 7's p(2). Every other cell, q(1) = 0 included, fits p(2) = 16384.
- The Lucas rule gives q(5) = L(0) = 2, while Eq. (5) gives 0 for p(6) = 2 and p(7) = 1. The rule's q(k) then imply r = -19.

## Planted fault

`tests/faults/weights_p4_75.patch` edits the design set to p(4) = 75. Applied to a copy of the tree, `tclsh weights/check.tcl weights/sets/g10m12.tcl` exits 1 and prints `Eq. (6): 3052 + 0 != 3072` among its failures.
