import sys

import gdstk

from sky130 import BOUNDARY, DIFF, LI, LICON, LVTN, MCON, MET1, MET1_LABEL, MET1_PIN, NPC, NSDM, NWELL, POLY, PSDM, TAP

# all coordinates in nm, x = 0 on the mirror axis
HALF = 1920
TAP_BOTTOM, TAP_TOP = 125, 465
VBN_CUT = 705
TAIL_BOTTOM = VBN_CUT + 170 + 190
TAIL_TOP = TAIL_BOTTOM + 6000
PAIR_BOTTOM = TAIL_TOP + 470
PAIR_TOP = PAIR_BOTTOM + 3000
INPUT_CUT = PAIR_TOP + 190
LOAD_CUT = INPUT_CUT + 540
LOAD_BOTTOM = LOAD_CUT + 170 + 235
LOAD_TOP = LOAD_BOTTOM + 2000
NTAP_BOTTOM = LOAD_TOP + 270
NTAP_TOP = NTAP_BOTTOM + 340
HEIGHT = NTAP_TOP + 180

boxes = []
ports = []


def box(layer, x0, y0, x1, y1, mirror=False):
    boxes.append((layer, x0, y0, x1, y1))
    if mirror:
        boxes.append((layer, -x1, y0, -x0, y1))


def cuts(layer, x0, y0, x1, y1, space, mirror=False):
    """Centre 170 nm cuts in a box; return the bottom and top of the array."""
    pitch = 170 + space
    across = (x1 - x0 - 170) // pitch + 1
    up = (y1 - y0 - 170) // pitch + 1
    left = x0 + (x1 - x0 - 170 - (across - 1) * pitch) // 10 * 5
    bottom = y0 + (y1 - y0 - 170 - (up - 1) * pitch) // 10 * 5
    for i in range(across):
        for j in range(up):
            x, y = left + i * pitch, bottom + j * pitch
            box(layer, x, y, x + 170, y + 170, mirror)
    return bottom, bottom + (up - 1) * pitch + 170


def port(name, x0, y0, x1, y1):
    box(MET1_PIN, x0, y0, x1, y1)
    ports.append((name, (x0 + x1) // 2, (y0 + y1) // 2))


def axis_pad(name, y):
    """Gate contact on the axis, from poly up to a met1 port pad."""
    box(LICON, -85, y, 85, y + 170)
    box(LI, -205, y, 205, y + 170)
    box(MCON, -85, y, 85, y + 170)
    box(MET1, -205, y - 30, 205, y + 200)
    port(name, -205, y - 30, 205, y + 200)


# substrate taps and vss rail
box(PSDM, -HALF, 0, HALF, TAP_TOP + 125)
box(TAP, -1740, TAP_BOTTOM, 1740, TAP_TOP)
cuts(LICON, -1620, 210, 1620, 380, 170)
box(LI, -1700, 210, 1700, 380)
cuts(MCON, -1620, 210, 1620, 380, 190)
box(MET1, -HALF, 55, HALF, 535)
port("vss", -HALF, 55, HALF, 535)

# tail, two fingers on one drain
box(NSDM, -1065, TAIL_BOTTOM - 125, 1065, PAIR_TOP + 125)
box(DIFF, -940, TAIL_BOTTOM, 940, TAIL_TOP)
box(POLY, 150, VBN_CUT - 80, 650, TAIL_TOP + 130, mirror=True)
box(POLY, -650, VBN_CUT - 80, 650, VBN_CUT + 250)
tail_low, _ = cuts(LICON, -85, TAIL_BOTTOM + 60, 85, TAIL_TOP - 60, 170)
_, source_high = cuts(LICON, 710, TAIL_BOTTOM + 60, 880, TAIL_TOP - 60, 170, mirror=True)
box(LI, 710, 210, 880, source_high + 80, mirror=True)

# vbn contact
box(NPC, -185, VBN_CUT - 100, 185, VBN_CUT + 270)
axis_pad("vbn", VBN_CUT)

# input pair
# The source and drain cuts stop 130 nm short of the diffusion top, so the tail li
# clears the input gate pads, which sit 75 nm beside it.
box(LVTN, -920, PAIR_BOTTOM - 180, 920, PAIR_TOP + 180)
box(DIFF, -740, PAIR_BOTTOM, 740, PAIR_TOP)
box(POLY, 150, PAIR_BOTTOM - 130, 450, INPUT_CUT + 250, mirror=True)
box(POLY, 105, INPUT_CUT - 80, 450, INPUT_CUT + 250, mirror=True)
_, pair_high = cuts(LICON, -85, PAIR_BOTTOM + 60, 85, PAIR_TOP - 130, 170)
box(LI, -85, tail_low - 80, 85, pair_high + 80)
drain_low, drain_high = cuts(LICON, 510, PAIR_BOTTOM + 60, 680, PAIR_TOP - 130, 170, mirror=True)
box(LI, 510, drain_low - 80, 680, drain_high + 80, mirror=True)
# The output li steps out above the drain to stay clear of the vbp poly on its way up.
box(LI, 510, drain_high - 90, 885, drain_high + 80, mirror=True)
box(LI, 715, drain_high - 90, 885, LOAD_CUT, mirror=True)

# input gate contacts
box(LICON, 160, INPUT_CUT, 330, INPUT_CUT + 170, mirror=True)
box(LI, 160, INPUT_CUT - 80, 330, INPUT_CUT + 250, mirror=True)
box(MCON, 160, INPUT_CUT, 330, INPUT_CUT + 170, mirror=True)
box(MET1, 130, INPUT_CUT - 60, 500, INPUT_CUT + 230, mirror=True)
port("inn", 130, INPUT_CUT - 60, 500, INPUT_CUT + 230)
port("inp", -500, INPUT_CUT - 60, -130, INPUT_CUT + 230)

# load gate contacts and output joints
box(NPC, -1385, INPUT_CUT - 100, 1385, LOAD_CUT + 270)
box(POLY, -650, LOAD_CUT - 80, 650, LOAD_CUT + 250)
axis_pad("vbp", LOAD_CUT)
box(LICON, 1115, LOAD_CUT, 1285, LOAD_CUT + 170, mirror=True)
box(LI, 715, LOAD_CUT, 1365, LOAD_CUT + 170, mirror=True)
box(MCON, 760, LOAD_CUT, 930, LOAD_CUT + 170, mirror=True)
box(MET1, 700, LOAD_CUT - 30, 1110, LOAD_CUT + 200, mirror=True)
port("outp", 700, LOAD_CUT - 30, 1110, LOAD_CUT + 200)
port("outn", -1110, LOAD_CUT - 30, -700, LOAD_CUT + 200)

# loads, vbp gates beside the axis and diode gates outside
box(NWELL, -HALF, LOAD_BOTTOM - 180, HALF, HEIGHT)
box(LVTN, -HALF, LOAD_BOTTOM - 180, HALF, LOAD_TOP + 180)
box(PSDM, -HALF, LOAD_BOTTOM - 125, HALF, LOAD_TOP + 135)
box(DIFF, -1740, LOAD_BOTTOM, 1740, LOAD_TOP)
box(POLY, 150, LOAD_CUT - 80, 650, LOAD_TOP + 130, mirror=True)
box(POLY, 950, LOAD_CUT - 80, 1450, LOAD_TOP + 130, mirror=True)
supply_low, _ = cuts(LICON, -85, LOAD_BOTTOM + 60, 85, LOAD_TOP - 60, 170)
box(LI, -85, supply_low - 80, 85, NTAP_TOP - 85)
_, output_high = cuts(LICON, 715, LOAD_BOTTOM + 60, 885, LOAD_TOP - 60, 170, mirror=True)
box(LI, 715, LOAD_CUT, 885, output_high + 80, mirror=True)
cuts(LICON, 1505, LOAD_BOTTOM + 60, 1675, LOAD_TOP - 60, 170, mirror=True)
box(LI, 1505, supply_low - 80, 1675, NTAP_TOP - 85, mirror=True)

# nwell taps and vdd rail
box(NSDM, -HALF, LOAD_TOP + 135, HALF, HEIGHT)
box(TAP, -1740, NTAP_BOTTOM, 1740, NTAP_TOP)
cuts(LICON, -1620, NTAP_BOTTOM + 85, 1620, NTAP_TOP - 85, 170)
box(LI, -1700, NTAP_BOTTOM + 85, 1700, NTAP_TOP - 85)
cuts(MCON, -1620, NTAP_BOTTOM + 85, 1620, NTAP_TOP - 85, 190)
box(MET1, -HALF, NTAP_BOTTOM - 70, HALF, NTAP_TOP + 70)
port("vdd", -HALF, NTAP_BOTTOM - 70, HALF, NTAP_TOP + 70)

box(BOUNDARY, -HALF, 0, HALF, HEIGHT)

# halves mirror exactly
assert sorted(boxes) == sorted((layer, -x1, y0, -x0, y1) for layer, x0, y0, x1, y1 in boxes)

# origin at the lower left corner
cell = gdstk.Cell("delay_cell")
for (layer, datatype), x0, y0, x1, y1 in boxes:
    corner = ((x0 + HALF) / 1000, y0 / 1000), ((x1 + HALF) / 1000, y1 / 1000)
    cell.add(gdstk.rectangle(*corner, layer=layer, datatype=datatype))
for name, x, y in ports:
    for layer, texttype in (MET1_PIN, MET1_LABEL):
        cell.add(gdstk.Label(name, ((x + HALF) / 1000, y / 1000), layer=layer, texttype=texttype))

library = gdstk.Library()
library.add(cell)
library.write_gds(sys.argv[1])
