# Edge detector width from the devices

Each side of the detector pulls `pa` (or `pb`) low while its input is high and its delayed copy `x` (or `xb`) is still above the stack threshold. In the earlier version `x` was discharged through a 0.84 um nfet into a 4 um high_po resistor and restored by a 290 kohm xhigh_po resistor, so the width was set by the poly and not by the devices that have to act on the pulse.

## Failure at ss 125 C with low passives

In the output path testbench at ss_125C_1v71_rclow (design run through `tools/sim` on commit 8c8ed90), `x` fell to mid-rail about 100 ps after the input rose, because the low-value poly discharged it quickly. At that point the slow stack had only taken `pa` down to 0.45 V, and the set pulses peaked at 1.28 V and lasted 150 ps at mid-rail. The reset pulses, which drive a lighter load, peaked at 1.49 V and lasted 174 ps. The combiner's pass gate passed 1.15 V to the set pull-down, which moved the combiner's `x` from 1.75 V to 0.88 V. The keeper's inverter output `y` rose only to 0.08 V, so the keeper restored `x` to vdd well before the next reset pulse, 625 ps later. The set and reset pulses never overlapped, and `x` never reached the keeper's trip point. The fault was the short and low set pulse, caused by the detector's own race between the poly delay and its slow devices. At tt the combiner's `x` crossed mid-rail 78 ps after the set pulse rose.

The same poly made the width follow the passives at the other conditions. The width was 263 to 268 ps at the ss_125C_1v71 sign-off corner, where the resistors are high, and 192 ps at ff_m40C_1v89 against 260 to 262 ps at ff_m40C_1v89_rchigh. The 290 kohm restore also left `x` short of vdd at the next edge whenever the node was loaded more (1.3 V at ss 125 C with a larger gate load on `x`), which ties the width to the reference rate.

## Change

The delayed copy is now a starved inverter. A 0.42/0.25 um nfet in series with a 4 um high_po tail discharges `x`, and a 0.42 um pfet gated by the same input restores it to vdd during the input's low half. A 0.42/0.45 um nfet gate on `x` sets the width. A 0.84 um pfet gated by `x` lifts `pa` when `x` falls, so the pulse ends on a device, and the 19 kohm poly only holds `pa` high between edges. The gate load on each converter output goes from 0.126 to 0.168 um², and the converter's rising delay in the phase converter testbench went up by 1.6 to 2.1 ps at every corner.

A pure nfet discharge (0.42/0.5 um, no poly) gave widths of 124 to 241 ps, because the nfet loses more drive when hot than the combiner needs. The short high_po tail has a negative temperature coefficient, which offsets part of that loss. Every mix of nfet length, tail length and gate load that was tried gave a ratio of longest to shortest width of 1.60 to 1.68 over the eight conditions, against the 1.67 that the 150 to 250 ps budget allows. The ratio of the combiner's own response (set pulse rise to the combiner's `x` at mid-rail) is 1.9 from ss to ff, so the width cannot follow it exactly and stay in budget.

## Results

Design runs of the output path and phase converter testbenches through `tools/sim` on commit 4ed7058, 800 MHz output. Widths are the output path figures (set and reset pulses), and the flip time is from the set pulse's rise to the combiner's `x` at mid-rail.

| condition | width before, ps | width after, ps | flip time, ps | width over flip time | clk rise, fall, ps | duty, % |
|---|---|---|---|---|---|---|
| tt_25C_1v80 | 237.8 to 238.7 | 189.6 to 192.7 | 74 | 2.6 | 55.0, 44.5 | 50.7 |
| ss_125C_1v71 | 263.4 to 268.0 | 243.6 to 244.9 | 104 | 2.3 | 63.6, 56.6 | 50.3 |
| ss_m40C_1v71 | 221.5 to 248.1 | 216.9 to 224.0 | 103 | 2.1 | 67.8, 46.4 | 50.7 |
| ff_m40C_1v89 | 191.6 to 192.1 | 152.3 to 153.1 | 55 | 2.8 | 44.7, 30.8 | 51.0 |
| ss_m40C_1v89 | 241.8 to 246.7 | 198.6 to 202.1 | 81 | 2.5 | 57.2, 42.0 | 50.2 |
| ff_125C_1v71 | 235.1 to 237.8 | 188.7 to 189.3 | 73 | 2.6 | 55.5, 49.9 | 50.7 |
| ss_125C_1v71_rclow | 150.4 to 173.8, no clock | 203.6 to 207.7 | 104 | 2.0 | 64.8, 58.5 | 50.3 |
| ff_m40C_1v89_rchigh | 259.7 to 262.1 | 179.0 to 179.4 | 54 | 3.3 | 46.4, 31.0 | 51.2 |

At ss_125C_1v71_rclow the set pulses now peak at 1.67 V and the combiner's `x` falls to 0.02 V. The margins are small at both ends, 2.3 ps at ff_m40C_1v89 and 5.1 ps at ss_125C_1v71. Wire load extracted on `x` will lengthen every pulse, so the gate load on `x` must be cut by that amount when the block is drawn.

With a 25 ns reference period in the phase converter testbench (40 MHz) the width moved by less than 0.5 ps at ss_125C_1v71 and ff_m40C_1v89, because `x` is back at vdd before every edge. The line testbench at ss_125C_1v71 (`signoff sim`, design runs on commits 8c8ed90 and 4ed7058) read 133.6 and 1452 MHz for the range against 133.6 and 1454 MHz before. Its `r_ps` fell from 172.4 to 167.6 ps, because the slowest band's stage delay rose by 0.24 ps, which the figure counts twenty times.

With local mismatch on (`MISMATCH=1` in the corner header, seeds 1 to 4, output path testbench) the widths spread to 145 to 164 ps at ff_m40C_1v89 and 224 to 267 ps at ss_125C_1v71, against 181 to 209 ps and 229 to 302 ps on commit 8c8ed90. Neither version holds the 150 to 250 ps budget under mismatch, which the block testbenches do not apply.
