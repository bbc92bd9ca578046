#!/usr/bin/env python3
"""Draw the Dahwell 16 x 16 gain-cell array into build/gds/dahwell_array.gds."""
import pathlib
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "gds" / "dahwell_array.gds"

# SKY130 layers
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
PSDM = (94, 20)
NSDM = (93, 44)
HVI = (75, 20)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)

ROWS = 16
COLUMNS = 16
PITCH_X = 3.40
PITCH_Y = 3.69
TAP_GAP = 0.6


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=layer[1]))


def contact_row(cell, layer, x0, x1, y0, size=0.17, space=0.19):
    """Contacts of one size along a strip from x0 to x1, centred in it."""
    count = int((x1 - x0 + space) // (size + space))
    start = (x0 + x1 - count * size - (count - 1) * space) / 2
    for i in range(count):
        x = start + i * (size + space)
        box(cell, layer, x, y0, x + size, y0 + size)


def contact_column(cell, layer, y0, y1, x0, size=0.17, space=0.19):
    count = int((y1 - y0 + space) // (size + space))
    start = (y0 + y1 - count * size - (count - 1) * space) / 2
    for i in range(count):
        y = start + i * (size + space)
        box(cell, layer, x0, y, x0 + size, y + size)


# Bit cell. The write PMOS runs vertically under the row's WWL poly, with WBL at its top
# and the storage junction (the 2.0 x 2.0 pad) at its bottom. The read PMOS stands beside
# the pad, RWL below its gate and RBL above, and its gate poly reaches back to the pad
# through a poly contact in a hole of the p+ implant.
bitcell = gdstk.Cell("dahwell_bitcell")

# storage junction and write device
box(bitcell, DIFF, 0.0, 0.0, 2.0, 2.0)
box(bitcell, DIFF, 0.2, 2.0, 0.62, 3.39)
box(bitcell, LICON, 1.77, 0.905, 1.94, 1.075)

# read device
box(bitcell, DIFF, 2.64, 0.45, 3.06, 1.53)
box(bitcell, POLY, 2.155, 0.74, 3.19, 1.24)
box(bitcell, LICON, 2.235, 0.905, 2.405, 1.075)
box(bitcell, NPC, 2.135, 0.805, 2.505, 1.175)

# storage node strap, pad to read gate
box(bitcell, LI, 1.69, 0.905, 2.485, 1.075)

# WBL contact, up to metal 2
box(bitcell, LICON, 0.325, 3.155, 0.495, 3.325)
box(bitcell, LI, 0.235, 3.155, 0.585, 3.325)
box(bitcell, MCON, 0.325, 3.155, 0.495, 3.325)
box(bitcell, MET1, 0.19, 3.11, 0.63, 3.37)
box(bitcell, VIA1, 0.335, 3.165, 0.485, 3.315)
box(bitcell, MET2, 0.28, 3.08, 0.54, 3.40)

# RWL contact, down to the row's metal 1 below the pad
box(bitcell, LICON, 2.765, 0.51, 2.935, 0.68)
box(bitcell, LI, 2.675, 0.51, 3.025, 0.68)
box(bitcell, MCON, 2.765, 0.51, 2.935, 0.68)
box(bitcell, MET1, 2.675, 0.0, 3.025, 0.74)

# VSS shield between WBL and the pad. WBL's metal 2 runs over the whole pad, and unshielded
# it coupled 64 aF into the storage node, which moved a stored level by 1.6 % of WBL's swing.
# The metal 1 plate hangs from the row's VSS strap, and a local-interconnect patch closes the
# gap between the plate and RWL under WBL.
box(bitcell, MET1, 0.0, 0.29, 2.0, 1.80)
box(bitcell, LI, 0.13, 0.0, 0.69, 0.55)
box(bitcell, MCON, 0.325, 0.35, 0.495, 0.52)

# RBL contact, up to metal 2
box(bitcell, LICON, 2.765, 1.295, 2.935, 1.465)
box(bitcell, LI, 2.675, 1.295, 3.025, 1.465)
box(bitcell, MCON, 2.765, 1.295, 2.935, 1.465)
box(bitcell, MET1, 2.63, 1.25, 3.07, 1.51)
box(bitcell, VIA1, 2.775, 1.305, 2.925, 1.455)
box(bitcell, MET2, 2.72, 1.22, 2.98, 1.54)

ORIGINS_X = [column * PITCH_X + (column // 4) * TAP_GAP for column in range(COLUMNS)]
height = ROWS * PITCH_Y

top = gdstk.Cell("dahwell_array")
for row in range(ROWS):
    for column in range(COLUMNS):
        top.add(gdstk.Reference(bitcell, (ORIGINS_X[column], row * PITCH_Y)))

# Well taps. A tap column stands on each side of every group of four bit columns, so
# that no p+ lies more than 15 um from an n-tap (LU.3) and the groups see the same
# surroundings. The row's WWL poly passes between its islands, and a metal 2 strap over
# the column ties them to the stripes above and below the array.
tap_columns = [-TAP_GAP] + [ORIGINS_X[column] + 3.40 for column in range(3, COLUMNS, 4)]
well_left, well_bottom, well_right, well_top = -TAP_GAP, -0.69, tap_columns[-1] + 0.29, height + 0.39
for x in tap_columns:
    box(top, NSDM, x - 0.125, well_bottom - 0.125, x + 0.415, well_top + 0.125)
    box(top, MET2, x - 0.015, well_bottom - 0.1, x + 0.305, well_top + 0.1)
    islands = [(well_bottom, 2.0)]
    islands += [(row * PITCH_Y + 3.2, (row + 1) * PITCH_Y + 2.0) for row in range(ROWS - 1)]
    islands += [((ROWS - 1) * PITCH_Y + 3.2, well_top)]
    for y0, y1 in islands:
        box(top, TAP, x, y0, x + 0.29, y1)
        box(top, LI, x, y0, x + 0.29, y1)
        contact_column(top, LICON, max(y0, well_bottom + 0.5) + 0.12, min(y1, well_top - 0.5) - 0.12, x + 0.06)
    for row in range(1, ROWS):
        y = row * PITCH_Y
        box(top, MCON, x + 0.06, y + 1.30, x + 0.23, y + 1.47)
        box(top, MET1, x - 0.03, y + 1.25, x + 0.32, y + 1.61)
        box(top, VIA1, x + 0.07, y + 1.33, x + 0.22, y + 1.48)

for y0 in (well_bottom, well_top - 0.29):
    y1 = y0 + 0.29
    box(top, TAP, well_left, y0, well_right, y1)
    box(top, NSDM, well_left - 0.125, y0 - 0.125, well_right + 0.125, y1 + 0.125)
    box(top, LI, well_left, y0, well_right, y1)
    box(top, MET1, well_left, y0, well_right, y1)
    contact_row(top, LICON, well_left + 0.12, well_right - 0.12, y0 + 0.06)
    contact_row(top, MCON, well_left + 0.12, well_right - 0.12, y0 + 0.06)
    for x in tap_columns:
        box(top, MET1, x - 0.03, y0 - 0.05, x + 0.32, y1 + 0.05)
        box(top, VIA1, x + 0.07, y0 + 0.07, x + 0.22, y0 + 0.22)
label(top, MET1_LABEL, "BDC", well_right / 2, well_bottom + 0.145)

# p+ implant over each group of four columns, open over the read gates' poly contacts
for first in range(0, COLUMNS, 4):
    implant = gdstk.rectangle((ORIGINS_X[first] - 0.125, -0.125),
                              (ORIGINS_X[first + 3] + 3.275, height - 0.3 + 0.125))
    holes = [gdstk.rectangle((x + 2.125, row * PITCH_Y + 0.795), (x + 2.515, row * PITCH_Y + 1.185))
             for row in range(ROWS) for x in ORIGINS_X[first:first + 4]]
    top.add(*gdstk.boolean(implant, holes, "not", layer=PSDM[0], datatype=PSDM[1]))

# Wordlines. WWL is the write gates' poly itself, contacted only at the left edge where
# the shifters sit: 57 squares of poly (2.7 kohm) against 14 fF is about 20 ps, far
# below the shifter's edge. RWL carries a whole word's read current on metal 1 along the
# pad's lower edge, 0.15 um from the landings of the row below.
for row in range(ROWS):
    y = row * PITCH_Y
    box(top, POLY, -1.08, y + 2.1, tap_columns[-1] - 0.1, y + 3.1)
    box(top, LICON, -1.0, y + 2.515, -0.83, y + 2.685)
    box(top, NPC, -1.1, y + 2.415, -0.73, y + 2.785)
    box(top, LI, -1.09, y + 2.515, -0.74, y + 2.685)
    box(top, MCON, -1.0, y + 2.515, -0.83, y + 2.685)
    box(top, MET1, -1.15, y + 2.47, -0.68, y + 2.73)
    label(top, MET1_LABEL, f"WWL{row}", -0.915, y + 2.6)

    box(top, MET1, -1.15, y - 0.17, tap_columns[-1] - 0.2, y + 0.14)
    label(top, MET1_LABEL, f"RWL{row}", -1.0, y - 0.015)

# Bitlines on metal 2 at minimum width between the cells' landings, ports at the
# bottom edge toward the column circuits
for column, x in enumerate(ORIGINS_X):
    box(top, MET2, x + 0.34, -2.3, x + 0.48, height - 0.29)
    box(top, MET2, x + 2.78, -2.3, x + 2.92, height - 0.29)
    label(top, MET2_LABEL, f"WBL{column}", x + 0.41, -2.1)
    label(top, MET2_LABEL, f"RBL{column}", x + 2.85, -2.1)

# one n-well, all of it thick oxide
box(top, NWELL, well_left - 0.33, well_bottom - 0.33, well_right + 0.33, well_top + 0.33)

# Substrate taps for VSS along the bottom, right and top. The left side stays open
# for the wordlines.
left, bottom, right, top_edge = well_left - 0.3, well_bottom - 1.1, well_right + 1.06, well_top + 1.06
sides = [(left, bottom, right, bottom + 0.29), (right - 0.29, bottom, right, top_edge),
         (left, top_edge - 0.29, right, top_edge)]
for x0, y0, x1, y1 in sides:
    box(top, TAP, x0, y0, x1, y1)
    box(top, PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    box(top, LI, x0, y0, x1, y1)
    box(top, MET1, x0, y0, x1, y1)
for x0, y0, x1, y1 in (sides[0], sides[2]):
    contact_row(top, LICON, x0 + 0.12, x1 - 0.12, y0 + 0.06)
    contact_row(top, MCON, x0 + 0.12, x1 - 0.12, y0 + 0.06)
contact_column(top, LICON, bottom + 0.41, top_edge - 0.41, right - 0.23)
contact_column(top, MCON, bottom + 0.41, top_edge - 0.41, right - 0.23)
label(top, MET1_LABEL, "VSS", (left + right) / 2, bottom + 0.145)

# VSS straps. Each row's strap runs over the pads' upper edge and the write drains, holds
# the cells' shield plates, and ends on the substrate tap along the right side.
for row in range(ROWS):
    y = row * PITCH_Y
    box(top, MET1, 0.0, y + 1.80, right, y + 2.20)

box(top, HVI, left - 0.6, bottom - 0.4, right + 0.5, top_edge + 0.5)

if __name__ == "__main__":
    output = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else OUTPUT
    output.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("dahwell", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    library.write_gds(output)
