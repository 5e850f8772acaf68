# LU.b and wide-metal spaces on ihp-sg13g2

`scripts/rules_sg13g2.py` measures latch-up rule LU.b and the wide-metal
spaces of ihp-sg13g2 on a GDS, independently of the kit's KLayout DRC deck.
`make KIT=ihp-sg13g2 rules-check` runs it on every cell of the kit. The GDS
numbers are looked up by name in the kit's `libs.tech/klayout/tech/sg13g2.lyp`.

## Layers

We take the layer definitions of LU.b from the deck's own derivations in
`ihp-sg13g2.drc` (`nactiv`, `pwell`, `ptap`, `nact_fet`), which follow the
rule's text "N+Activ inside PWell" and "pSD-PWell tie".

| Term of the rule | Layers |
|---|---|
| N+ area outside a well | Activ (1/0) not under pSD (14/0) or nSD.block (7/21), and neither in NWell (31/0) nor under PWell.block (46/21) |
| Substrate tie | Activ under pSD, neither in NWell nor under PWell.block |
| Metal1 to Metal5, TopMetal2 | drawing datatype 0 of 8, 10, 30, 50, 67 and 134 |

A tie is recognised by its implant and well alone, as in the deck, so a p+
island without a contact counts. The gate area of an nFET is part of its N+
area. DigiSub is not read.

## Measurement

LU.b is measured as a Euclidean distance. Every N+ area that is not covered
by the ties grown by 20 um is a violation, and its worst value is the
distance of its farthest point from the nearest tie, found by bisection to
1 nm. The grown ties are Minkowski sums with a polygon whose edges stay
within half a database unit of the circle, so distances are good to about
1 nm.

For the spaces, the wide part of a line is what an opening by half the rule
width keeps, so a line exactly as wide as the rule width is not wide. Each
edge of a wide part is looked at from outside, and along it the nearest
metal across the gap gives the space. A run is a stretch of the edge over
which the space stays below the limit, and it violates when it is longer
than the rule's run. A neighbour exactly at the limit or a run exactly as
long as the rule's run passes. Bent metal is not measured and fails the
check.

| Rule | Width over | Run over | Space at least |
|---|---|---|---|
| M1.e | 0.3 um | 1 um | 0.22 um |
| Mn.e (Metal2 to Metal5) | 0.39 um | 1 um | 0.24 um |
| M1.f, Mn.f (Metal1 to Metal5) | 10 um | 10 um | 0.6 um |
| TM2.bR | 5 um | 50 um | 5 um |

## Comparison with the kit's deck

We ran the deck on every case of `tests/cases/rules_sg13g2_cases.py` that
the script can read, with

    python3 run_drc.py --path=CASE.gds --table=latchup --table=metal1 \
      --table=metaln --table=topmetal2 --run_mode=flat --no_offgrid --no_angle

and counted the markers of its report database. The deck read its rule
values from the kit's `sg13g2_tech_mod.json`. The two agree on 20 of 27
cases. They differ on these seven, and in each the deck passes a case that
violates the rule as written.

| Case | Script | Deck | Cause |
|---|---|---|---|
| `lu_strip_20p1` | LU.b 20.100 um | clean | the deck drops every N+ shape that touches the grown ties, so a strip whose far end lies 20.1 um away passes |
| `lu_worst_left`, `lu_worst_right` | LU.b 20.600 um, 2 violations | clean | the same, for strips reaching 20.3 and 20.6 um |
| `lu_diagonal_20p5` | LU.b 20.893 um | clean | the deck grows the ties by octagons, which reach beyond 20 um off the axes |
| `m1_both_wide_s0p21` | M1.e 0.210 um | clean | the deck compares all Metal1 with its wide part, and a space between two wide lines is not reported |
| `m2_big_s0p59` | Mn.f 0.590 um | clean | the same, for the pair of 10.1 um Metal2 squares at 0.59 um |
| `m1_slot_0p2` | M1.e 0.200 um over 1.75 um | clean | the same, for a slot between two wide parts of one plate |

The rule says that every part of the N+ area lies within 20 um of a tie, so
the script is right in the first three rows. In the last three, the rule's
space beside a wide line does not depend on the width of the neighbour, so
the script is right as well. The slot is the one case open to reading,
because the kit's table names "lines" for M1.e where M1.b names "space or
notch". Note that Magic's rules also flag the wide spacing between two wide
lines (see the README).

## Our cells

Both the script (`make KIT=ihp-sg13g2 rules-check`) and the deck (the
command above) were run on the four ihp-sg13g2 cells built on this branch.
Neither reports a violation.

| Cell | Script | Farthest N+ from a tie | Deck |
|---|---|---|---|
| cdac_unit | PASS | no N+ | clean |
| cdac_switch | PASS | 10.760 um | clean |
| cdac_driver | PASS | 10.760 um | clean |
| cdac_array | PASS | no N+ | clean |

The top cell `cdac` is not drawn on ihp-sg13g2 yet and was not checked.
