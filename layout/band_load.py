import sys

import gdstk

from sky130 import (BOUNDARY, CAPM, DIFF, LI, LICON, MCON, MET1, MET1_LABEL, MET1_PIN, MET2, MET3, MET4, NPC,
                    NSDM, NWELL, POLY, PSDM, TAP, VIA1, VIA2, VIA3)

GRID = 0.005

library = gdstk.Library("band_load", unit=1e-6, precision=1e-9)
cell = library.new_cell("band_load")


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def cut(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def cuts(layer, size, pitch, x0, y0, x1, y1):
    """Fill a window with as many cuts as fit, centred in it."""
    columns = int((x1 - x0 - size) / pitch + 1e-6) + 1
    rows = int((y1 - y0 - size) / pitch + 1e-6) + 1
    left = snap((x0 + x1) / 2 - (columns - 1) * pitch / 2)
    bottom = snap((y0 + y1) / 2 - (rows - 1) * pitch / 2)
    for column in range(columns):
        for row in range(rows):
            cut(layer, left + column * pitch, bottom + row * pitch, size)


def port(name, x0, y0, x1, y1):
    box(MET1_PIN, x0, y0, x1, y1)
    for layer in (MET1_LABEL, MET1_PIN):
        cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=layer[0], texttype=layer[1]))


# rows of the switch band, bottom up
TAP_BOTTOM, TAP_TOP = 0.18, 0.59
RAIL_BOTTOM, RAIL_TOP = 0.10, 0.64
BAR_BOTTOM, BAR_TOP = 0.80, 1.13
DIFF_BOTTOM, DIFF_TOP = 1.30, 3.30
STACK_Y = 3.55
CAP_BOTTOM = 3.85
WELL_TOP = 3.50

# mim caps
PLATE_RING = 0.15


def mim(x, y, width, length):
    box(CAPM, x, y, x + width, y + length)
    box(MET3, x - PLATE_RING, y - PLATE_RING, x + width + PLATE_RING, y + length + PLATE_RING)


def top_contacts(x0, y0, x1, y1):
    cuts(VIA3, 0.2, 0.4, x0, y0, x1, y1)


# switch fingers
GATE = 0.15
END_REGION = 0.29
MID_REGION = 0.30


def contact_column(x):
    cuts(LICON, 0.17, 0.34, x - 0.085, DIFF_BOTTOM + 0.2, x + 0.085, DIFF_TOP - 0.2)
    box(LI, x - 0.085, DIFF_BOTTOM + 0.155, x + 0.085, DIFF_TOP - 0.155)
    cuts(MCON, 0.17, 0.36, x - 0.085, DIFF_BOTTOM + 0.375, x + 0.085, DIFF_TOP - 0.375)


def drain(x):
    contact_column(x)
    box(MET1, x - 0.13, DIFF_BOTTOM + 0.315, x + 0.13, STACK_Y + 0.16)
    cut(VIA1, x, STACK_Y, 0.15)
    box(MET2, x - 0.14, STACK_Y - 0.185, x + 0.14, STACK_Y + 0.185)
    cut(VIA2, x, STACK_Y, 0.2)
    box(MET3, x - 0.165, STACK_Y - 0.165, x + 0.165, CAP_BOTTOM)


def source(x):
    contact_column(x)
    box(MET1, x - 0.115, RAIL_TOP - 0.04, x + 0.115, DIFF_TOP - 0.315)


def island(x, pattern):
    """Draw one diffusion island from a pattern such as DGSGD and return its gate centres and right edge."""
    left, gates = x, []
    for index, region in enumerate(pattern):
        if region == "G":
            box(POLY, x, BAR_BOTTOM, x + GATE, DIFF_TOP + 0.13)
            gates.append(x + GATE / 2)
            x += GATE
            continue
        first, last = index == 0, index == len(pattern) - 1
        length = END_REGION if first or last else MID_REGION
        if first:
            centre = x + 0.06 + 0.085
        elif last:
            centre = x + length - 0.06 - 0.085
        else:
            centre = x + length / 2
        (drain if region == "D" else source)(centre)
        x += length
    box(DIFF, left, DIFF_BOTTOM, x, DIFF_TOP)
    return gates, x


def switch(name, islands):
    """Draw a switch whose islands share one gate bar, with its select pad under the first drain."""
    gates = []
    for x, pattern in islands:
        gates += island(x, pattern)[0]
    contact_y = (BAR_BOTTOM + BAR_TOP) / 2
    box(POLY, gates[0] - 0.135, BAR_BOTTOM, gates[-1] + 0.135, BAR_TOP)
    for x in gates:
        cut(LICON, x, contact_y, 0.17)
    box(NPC, gates[0] - 0.185, BAR_BOTTOM - 0.02, gates[-1] + 0.185, BAR_TOP + 0.02)
    pad_x = islands[0][0] + 0.145
    box(LI, pad_x - 0.085, contact_y - 0.085, gates[-1] + 0.165, contact_y + 0.085)
    cut(MCON, pad_x, contact_y, 0.17)
    box(MET1, pad_x - 0.175, BAR_BOTTOM, pad_x + 0.175, BAR_TOP)
    port(name, pad_x - 0.175, BAR_BOTTOM, pad_x + 0.175, BAR_TOP)


# capacitor columns
GAP = 1.5
CAP2_X = 0.15
CAP1_X = CAP2_X + 7.2 + GAP
CAP0_X = CAP1_X + 3.6 + GAP
mim(CAP2_X, CAP_BOTTOM, 7.2, 7.2)
mim(CAP1_X, CAP_BOTTOM, 3.6, 7.2)
mim(CAP0_X, CAP_BOTTOM, 3.6, 3.6)

# switches under their own plates
# Every unit finger has a drain and a plate tab of its own, and the two s2 islands
# are kept apart rather than sharing a drain. Each plate then carries the same
# wiring and junction per unit.
SWITCH_LEFT = 0.45
switch("s2", [(SWITCH_LEFT, "DGSGD"), (SWITCH_LEFT + 1.63, "DGSGD")])
switch("s1", [(CAP1_X + 0.3, "DGSGD")])
switch("s0", [(CAP0_X + 0.3, "DGS")])
switch_right = CAP0_X + 0.3 + 2 * END_REGION + GATE
WELL_RIGHT = switch_right + 0.22
box(PSDM, SWITCH_LEFT - 0.125, DIFF_BOTTOM - 0.125, switch_right + 0.125, DIFF_TOP + 0.125)

# nwell, n-tap and vdd rail
# The rail and its tap stop short of the base cap, because capm must not straddle
# tap, li1 or met1 edges (capm.10, which neither deck checks). A met2 jumper under
# the base plate carries vdd across.
BASE_X, BASE_Y = 4.65, 0.2
JUMP_LEFT, JUMP_RIGHT = BASE_X - 0.3, BASE_X + 2.4


def rail(x0, x1):
    box(TAP, x0 + 0.18, TAP_BOTTOM, x1 - 0.18, TAP_TOP)
    box(NSDM, x0 + 0.055, TAP_BOTTOM - 0.125, x1 - 0.055, TAP_TOP + 0.125)
    cuts(LICON, 0.17, 0.5, x0 + 0.3, 0.3, x1 - 0.3, 0.47)
    box(LI, x0 + 0.22, 0.3, x1 - 0.22, 0.47)
    cuts(MCON, 0.17, 0.5, x0 + 0.3, 0.3, x1 - 0.3, 0.47)
    box(MET1, x0, RAIL_BOTTOM, x1, RAIL_TOP)


box(NWELL, 0.2, 0.0, WELL_RIGHT, WELL_TOP)
rail(0.2, JUMP_LEFT + 0.15)
rail(JUMP_RIGHT - 0.15, WELL_RIGHT)
port("vdd", 0.2, RAIL_BOTTOM, 1.2, RAIL_TOP)
box(MET2, JUMP_LEFT - 0.16, 0.215, JUMP_RIGHT + 0.16, 0.585)
for x in (JUMP_LEFT, JUMP_RIGHT):
    cut(VIA1, x, 0.4, 0.15)

# base cap beside the s2 switch, bottom plate dropped onto the jumper
mim(BASE_X, BASE_Y, 2.1, 2.1)
box(MET3, BASE_X + 2.1, BASE_Y - PLATE_RING, JUMP_RIGHT + 0.165, BASE_Y + 2.1 + PLATE_RING)
cut(VIA2, JUMP_RIGHT, 0.4, 0.2)

# substrate tap
TIE_X = WELL_RIGHT + 0.5
box(TAP, TIE_X, TAP_BOTTOM, TIE_X + 0.41, TAP_TOP)
box(PSDM, TIE_X - 0.125, TAP_BOTTOM - 0.125, TIE_X + 0.535, TAP_TOP + 0.125)
cut(LICON, TIE_X + 0.205, 0.385, 0.17)
box(LI, TIE_X + 0.04, 0.26, TIE_X + 0.37, 0.51)
cut(MCON, TIE_X + 0.205, 0.385, 0.17)
box(MET1, TIE_X, TAP_BOTTOM, TIE_X + 0.41, TAP_TOP)
port("vss", TIE_X, TAP_BOTTOM, TIE_X + 0.41, TAP_TOP)

# node strap and drop
# One met4 strap runs along the cap bottoms and drops to met1 in the cap1-cap0 gap.
# It reaches each top plate only near its edge, because every met4 edge fringes to
# the substrate even over a plate. Covering the plates with met4 gave the node 2.5
# times the capacitance to vdd and vss.
STRAP = 0.4
STRAP_Y = CAP_BOTTOM + 0.4
node_x, node_y = CAP0_X - 0.75, 2.25
base_x = BASE_X + 1.05
box(MET4, base_x - STRAP / 2, STRAP_Y - STRAP / 2, CAP0_X + 0.87, STRAP_Y + STRAP / 2)
box(MET4, base_x - STRAP / 2, BASE_Y + 1.5, base_x + STRAP / 2, STRAP_Y)
box(MET4, base_x - 0.4, BASE_Y + 1.5, base_x + 0.4, BASE_Y + 2.1 - 0.075)
box(MET4, node_x - STRAP / 2, node_y - 0.25, node_x + STRAP / 2, STRAP_Y)
along = (STRAP_Y - 0.1, STRAP_Y + 0.1)
top_contacts(base_x - 0.1, along[0], CAP2_X + 7.2 - 0.14, along[1])
top_contacts(CAP1_X + 0.14, along[0], CAP1_X + 3.6 - 0.14, along[1])
top_contacts(CAP0_X + 0.14, along[0], CAP0_X + 0.805, along[1])
top_contacts(base_x - 0.335, BASE_Y + 1.565, base_x + 0.335, BASE_Y + 2.1 - 0.14)

cut(VIA3, node_x, node_y, 0.2)
box(MET3, node_x - 0.25, node_y - 0.25, node_x + 0.25, node_y + 0.25)
cut(VIA2, node_x, node_y, 0.2)
box(MET2, node_x - 0.14, node_y - 0.185, node_x + 0.14, node_y + 0.185)
cut(VIA1, node_x, node_y, 0.15)
box(MET1, node_x - 0.145, node_y - 0.16, node_x + 0.145, node_y + 0.16)
port("node", node_x - 0.145, node_y - 0.16, node_x + 0.145, node_y + 0.16)

# outline
(left, bottom), (right, top) = cell.bounding_box()
box(BOUNDARY, left, bottom, right, top)

library.write_gds(sys.argv[1])
