#!/usr/bin/env python3
"""Writes the GDS cases of tests/rules_sg13g2.test into a folder."""

import os
import sys

import klayout.db as db

# GDS numbers of the kit's libs.tech/klayout/tech/sg13g2.lyp
ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def write(folder, name, shapes, second_top=False):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, left, bottom, right, top_edge in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.DBox(left, bottom, right, top_edge))
    if second_top:
        other = layout.create_cell(name + "_other")
        other.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    layout.write(os.path.join(folder, name + ".gds"))


# LU.B
# A contacted-size tie of 1 x 1 um at the origin; N+ strips start 1 um to
# its right, so the far end sits at the stated distance.
def tie(x=0.0, y=0.0):
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)]


def nplus(left, right, y=0.0):
    return [(ACTIV, left, y, right, y + 1)]


def latchup(folder):
    write(folder, "lu_strip_19p9", tie() + nplus(2, 1 + 19.9))
    write(folder, "lu_strip_20p1", tie() + nplus(2, 1 + 20.1))
    write(folder, "lu_island_19p9", tie() + nplus(1 + 19.6, 1 + 19.9))
    write(folder, "lu_island_20p1", tie() + nplus(1 + 20.1, 1 + 20.4))
    # 20.5 um from the tie's corner, 22.5 degrees off the axis
    write(folder, "lu_diagonal_20p5", tie() + [(ACTIV, 1 + 18.94, 1 + 7.845, 1 + 19.24, 1 + 8.145)])
    write(folder, "lu_no_tie", nplus(0, 1))
    write(folder, "lu_in_nwell", tie() + nplus(1 + 30, 1 + 31) + [(NWELL, 1 + 29, -1, 1 + 32, 2)])
    write(folder, "lu_tie_in_nwell", tie() + nplus(1 + 30, 1 + 31) + tie(1 + 32, 0) + [(NWELL, 1 + 31.5, -1, 1 + 34.5, 2)])
    # an N+ pair, 20.3 and 20.6 um, each order
    write(folder, "lu_worst_left", nplus(-20.6, -2) + tie() + nplus(2, 1 + 20.3))
    write(folder, "lu_worst_right", nplus(-20.3, -2) + tie() + nplus(2, 1 + 20.6))


# WIDE METAL
# A wide line on the left and a neighbour at the given space on its right,
# the neighbour as long as the run.
def pair(layer, width, space, run, neighbour=0.2, length=None, start=1):
    length = length if length is not None else run + 2
    return [
        (layer, 0, 0, width, length),
        (layer, width + space, start, width + space + neighbour, start + run),
    ]


def wide_metal(folder):
    write(folder, "m1_run1p1_s0p21", pair(METAL1, 0.31, 0.21, 1.1))
    write(folder, "m1_run1p1_s0p22", pair(METAL1, 0.31, 0.22, 1.1))
    write(folder, "m1_run0p9_s0p21", pair(METAL1, 0.31, 0.21, 0.9))
    write(folder, "m1_run0p9_s0p22", pair(METAL1, 0.31, 0.22, 0.9))
    write(folder, "m1_narrow_s0p21", pair(METAL1, 0.30, 0.21, 1.1))
    write(folder, "m1_run1p0_s0p21", pair(METAL1, 0.31, 0.21, 1.0))
    write(folder, "m3_s0p23", pair(METAL3, 0.4, 0.23, 2))
    write(folder, "m3_s0p24", pair(METAL3, 0.4, 0.24, 2))
    write(folder, "m3_narrow_s0p23", pair(METAL3, 0.39, 0.23, 2))
    write(folder, "m2_big_s0p59", pair(METAL2, 10.1, 0.59, 10.1, neighbour=10.1, length=10.1, start=0))
    write(folder, "m2_big_s0p6", pair(METAL2, 10.1, 0.6, 10.1, neighbour=10.1, length=10.1, start=0))
    write(folder, "tm2_s4p99", pair(TOPMETAL2, 5.1, 4.99, 51, neighbour=2, length=53))
    write(folder, "tm2_s5", pair(TOPMETAL2, 5.1, 5.0, 51, neighbour=2, length=53))
    # Metal1 pairs at 0.19 and 0.21 um, each order
    write(folder, "m1_worst_left", pair(METAL1, 0.31, 0.19, 1.1) + [
        (layer, x + 5, y0, x2 + 5, y1) for layer, x, y0, x2, y1 in pair(METAL1, 0.31, 0.21, 1.1)])
    write(folder, "m1_worst_right", pair(METAL1, 0.31, 0.21, 1.1) + [
        (layer, x + 5, y0, x2 + 5, y1) for layer, x, y0, x2, y1 in pair(METAL1, 0.31, 0.19, 1.1)])
    # two wide lines, 0.31 and 0.4 um, at 0.21 um
    write(folder, "m1_both_wide_s0p21", pair(METAL1, 0.31, 0.21, 1.1, neighbour=0.4))
    # a slot in a wide plate, 0.2 um across and 1.75 um long
    write(folder, "m1_slot_0p2", [(METAL1, 0, 0, 2, 1), (METAL1, 0, 1.2, 2, 2.2), (METAL1, 0, 1, 0.25, 1.2)])


# INPUTS THAT CANNOT BE CHECKED
def broken(folder):
    with open(os.path.join(folder, "garbled.gds"), "wb") as stream:
        stream.write(b"this is no GDS stream\n" * 8)
    write(folder, "no_layers", [(GATPOLY, 0, 0, 1, 1)])
    write(folder, "two_tops", pair(METAL1, 0.31, 0.22, 1.1), second_top=True)
    layout = db.Layout()
    top = layout.create_cell("m1_bent")
    top.shapes(layout.layer(*METAL1)).insert(db.DPolygon([db.DPoint(0, 0), db.DPoint(1, 1), db.DPoint(2, 0)]))
    layout.write(os.path.join(folder, "m1_bent.gds"))


def main():
    if len(sys.argv) != 2:
        print("usage: rules_sg13g2_cases.py FOLDER")
        return 2
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)
    latchup(folder)
    wide_metal(folder)
    broken(folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
