# Drawn cells

The line's two leaf cells, `delay_cell` and `band_load`, are drawn on SKY130 by one gdstk script each in `layout/`. `make layout` writes their GDS into `build/gds/`, and sign-off checks them in `signoff/yanvel_stage.toml` (DRC with the kit's KLayout deck and Magic's full rules, LVS with Magic and Netgen, extraction of capacitance only). Every bench of `signoff/yanvel.toml` that holds the line simulates the two extracted netlists in place of the schematics, which carry no estimated wire loads. The levels above them (`delay_line.spice`, `yanvel.spice`) are not drawn, so their wire estimates (4 fF a phase to the converters) stay.

| cell | size, um | area, um2 | wiring, fF | devices |
|---|---|---|---|---|
| `delay_cell` | 3.84 by 14.46 | 55.5 | 6.16 | 7 (the tail as two 6 um fingers on one drain) |
| `band_load` | 17.70 by 11.20 | 198.2 | 19.11 | 7 MIM and switch devices, 11 as drawn |

![delay_cell](plots/delay_cell_layout.png) ![band_load](plots/band_load_layout.png)

The pictures are made by `make layout-plots` (`doc/plots/layout.py`, KLayout's Python module with the kit's layer colours).

## delay_cell

The cell is drawn as two mirror images about a vertical axis, which the script asserts shape by shape, so `outp` and `outn` carry the same wiring. From the bottom up it holds the `vss` rail on a substrate tap, the `vbn` contact, the tail's two fingers with their shared drain on the axis, the input pair with its shared source on the axis, the gate contacts of the pair and of `vbp` with the output joints, the four lvt loads in one row (`vdd` source on the axis, the `vbp` gate, the output drain, the diode gate, an outer `vdd` source) and the n-taps under the `vdd` rail.

| net | extracted, fF | largest parts |
|---|---|---|
| `outp`, `outn` | 1.005 each | `vdd` 0.352, `vss` 0.307, `tail` 0.133, `vbp` 0.121 |
| `tail` | 1.154 | `vss` 0.471, `vbn` 0.307 |

## band_load

The three switched plates stand in one row with each switch under its own plate, and the base plate sits in the switch row beside the `s2` switch. Every unit finger of a switch has a drain and a met3 tab of its own, and the two `s2` islands share no drain, so the junction and the tab wiring of the plates are exactly 1 : 2 : 4. One met4 strap runs along the bottoms of the plates with a row of via3 on each top plate, and drops to the `node` pad in the gap between the two smaller plates. The strap reaches each plate only near its edge, because met4 over a plate couples to the bottom plate and fringes to the substrate even under capm. With every plate covered in met4, `node` had 2.5 times its capacitance to `vdd` and `vss`.

| net | to `vdd`, fF | to `vss`, fF | to `node`, fF |
|---|---|---|---|
| `node` | 0.460 | 0.684 | |
| `plate0` (1 unit) | 0.413 | 0.757 | 0.213 |
| `plate1` (2 units) | 0.898 | 0.916 | 0.562 |
| `plate2` (4 units) | 1.584 | 1.754 | 0.358 |

The plates' wiring to the rails comes out 1 : 1.56 : 2.88 against the units' 1 : 2 : 4, because the fringe of a met3 bottom plate grows with its edge rather than its area. No dummy metal was added to the smaller plates, since it would also load the fastest band.

## Ports

Every port is a met1 shape in the top cell with a pin rectangle on 68/16 and its text on both 68/16 and 68/5: Magic takes 68/16 text as a port and the KLayout LVS deck reads 68/5. `vdd` and `vss` of `delay_cell` are full-width rails. The other ports are small met1 pads inside the cells, each large enough for one via1, which the level above reaches from met2.

## Rules that shaped the drawing

- Magic wants a poly contact 0.235 um from p diffusion (licon.9 with psdm.5a), more than the 0.19 um of licon.14.
- An lvt device must stand 0.36 um from a plain one (0.415 um along its source and drain), and an lvt pfet needs a length of at least 0.35 um.
- Capm must not straddle nwell, diffusion, tap, poly, li1 or met1 (capm.10, which neither deck checks), so the `vdd` rail and its tap in `band_load` stop short of the base plate and a met2 jumper carries `vdd` under it.
- Other met3 must stay 1.34 um from a capm edge in Magic, and met3 joined to a large plate needs 0.4 um of space (met3.3c).
- Magic reads a MIM's `w` along x and its `l` along y.
