# First stage error and reset path after the converter sizing

The phase converter's input pair sits on a tail that the MIM capacitor holds still over an edge, so each input device acts alone. The converter switches once its rising input has climbed a set step above the tail, which follows the line's low level, and not at the differential crossing. With the converter sized for offset (input pair 4 by 0.3 um, pull-ups 0.84 by 0.3 um) it fires 0.1 to 0.3 ns ahead of the crossing on the slow edges of a band's fast end.

## First stage

The input stage is driven rail to rail by the launcher. Its tail current steers at once, so its falling output drops faster than its rising output climbs and the two cross lower than in the other stages (1.056 V against 1.074 V for the first phase stage at ss_m40C_1v71, 1.139 V against 1.151 V at ss_125C_1v71). The rising side therefore reaches the converter's step late, and the input stage's converter (`a`, `ab`) fired after the others by the following amounts, with the line stages themselves evenly spaced.

| corner | `a` late, ps | `ab` late, ps |
|---|---|---|
| ss_m40C_1v71 | 26 | 38 |
| ss_125C_1v71 | 13 | 19 |

These were read from the second spacing run of each corner without mismatch, with the line's inner nodes written, on the converter sizing with a 0.42 by 0.6 um gate load on `l1p` and `l1n` (outside CI, decks copied from `signoff sim signoff/yanvel.toml spacing --corner C --samples 0`). The load lengthens the first stage by about 16 ps at both corners, so on its own it cannot hold both: the spacing figure without mismatch was 3.4 ps at ss_125C_1v71, 4.9 ps at tt_25C_1v80 and 18.8 ps at ss_m40C_1v71.

About 10 ps of RC on `x` and `xb` (a high_po resistor 1 um long into a 2 by 2 um MIM plate) softens the input stage's edges, which helps most in the cold. With the gate load cut to 0.42 by 0.5 um, the spacing figure without mismatch is as follows (the same command, outside CI, on the netlist of commit e4f3f1d).

| corner | error_ps | first rising gap | first falling gap |
|---|---|---|---|
| ss_125C_1v71 | 4.8 | 4.8 | -0.6 |
| ss_m40C_1v71 | 5.5 | 1.6 | -5.5 |
| tt_25C_1v80 | 4.3 | 0.1 | -4.3 |
| ff_m40C_1v89 | 4.4 (second run alone) | -3.1 | -4.4 |

The first falling gap stays 1 to 7 ps below the first rising gap at every corner, and the RC and the gate load move both alike, so ss_m40C_1v71 stays 0.5 ps over the 5 ps aimed at. The spacing bench fails at ff_m40C_1v89. Its first run, at the lock point of the committed fit, has a loop delay of 12.63 ns, longer than the 12.6 ns reference period, and in it `ab` rose 0.1 ps before `p10` (see below), so the bench stopped on the edge order. The figure above is taken from its second run (12.52 ns) alone. The committed fits predate this netlist and must be made again.

## Attempts

Every run was the spacing bench without mismatch at ss_m40C_1v71 (and the line bench where named), outside CI, in copies of the netlist.

| change from the sizing with the 0.6 um gate load | result |
|---|---|
| pull-ups 1.68 by 0.3 um | the input stage's converter stopped toggling after three launches |
| pull-ups 1.26 by 0.3 um | 42.4 ps, first gaps -33.6 and -42.4 ps |
| pull-ups 0.42 by 0.3 um | 7.1 ps, but at ff_m40C_1v89 `ab` rose 92 ps before `p10` |
| input pair 6 by 0.3 um | the bench stopped on the edge order, which was not looked into |
| RC on `x` and `xb`: xhigh_po 3 um long into a 3 by 3 um plate, no gate load | the bench stopped on the edge order (ss_125C_1v71: 61.5 ps) |
| high_po 3.3 um long into a 3 by 3 um plate, no gate load | 8.5 ps (4.8 ps at ss_125C_1v71, 5.3 ps at tt_25C_1v80), but `reset_path` 390.6 ps at ss_m40C_1v71 |
| high_po 2 um long into a 3 by 3 um plate, gate load 0.42 by 0.3 um | 12.0 ps (8.4 ps at ss_125C_1v71), `reset_path` 360.9 ps |
| high_po 1 um long into a 2 by 2 um plate, gate load 0.42 by 0.6 um | 4.9 ps, 6.9 ps at ss_125C_1v71, `reset_path` 276.4 ps |

The last row, with the gate load cut to 0.5 um, is the netlist of commit e4f3f1d.

## Reset path

The reset path runs from `p9` through the launcher to the input stage's falling edge and `ab`, so it holds the input stage's converter's own delay, and a faster converter shortens it. With the converter sizing and no RC, `ab` rose 7 ps before `p10` at the 800 MHz point of ff_m40C_1v89 (67 ps after it on the former converter), and the spacing bench stopped on the edge order. With the RC it rises 5.7 ps after `p10` in the spacing run nearest lock (loop delay 12.52 ns) and 0.1 ps before it in the other (12.63 ns), so the order has no margin, and the loop bench's phase measurement needs the same order. This is open. The RC cannot grow to widen it, because the same RC lengthens the reset path much more at a band's fast end, where `reset_path` is read (275 ps at ss_m40C_1v71 against 300). A load on the input stage's outputs adds to the reset path in proportion to the stage delay, so less at the fast end. In place of the RC, a 2 by 2 um MIM plate on `s0p` and `s0n` (with the 0.5 um gate load) gave `ab` 12 to 19 ps after `p10` at ff_m40C_1v89 and `reset_path` 251.8 ps at ss_m40C_1v71, but the spacing figure at ss_m40C_1v71 was 24.4 ps (first gaps -24.4 and -22.0 ps). It was not kept, and a first stage load to match it was not tried.

## Reset path figure at ss_125C_1v71

`reset_path` at ss_125C_1v71 fell from 158.6 ps on the former converter to 36.0 ps with the converter sizing and the 0.6 um gate load, without the RC (line bench, outside CI). The worst band moved from band 7 to band 0. The edges were read again in a single launch of band 7 at the fast end of the control range with the line's nodes written. The measurement takes the right edges. The reset path from `p9` to `p1b` is 197 ps shorter, because the converters now fire ahead of the crossing on that band's slow edges: `p9` rises 325 ps before the crossing of `l9` (89 ps before on the former converter) and `ab` 54 ps after the input stage's falling crossing (252 ps after). The change is real. On the netlist of commit e4f3f1d the figure is 113.6 ps.

## Line rows and the detector pulse

The line bench on the netlist of commit e4f3f1d (`signoff sim signoff/yanvel.toml line --corner C`, outside CI) meets every row at the four corners.

| corner | fout_min_mhz | fout_max_mhz | overlap_min_pct | r_ps | d_fast_ps |
|---|---|---|---|---|---|
| tt_25C_1v80 | 192.6 | 2160.1 | 62.1 | 167.0 | 223.1 |
| ss_125C_1v71 | 135.8 | 1429.6 | 49.9 | 113.6 | 344.1 |
| ss_m40C_1v71 | 125.2 | 1782.8 | 65.1 | 275.2 | 266.7 |
| ff_m40C_1v89 | 307.9 | 3136.2 | 66.4 | 159.1 | 151.5 |

The converter's falling output edges are slower, because each drain, now larger, is pulled up by a load of the same strength as before. In the converter testbench (`tools/sim CORNER benches/blocks/phase_conv_tb.sp`) `out_fall_ps` is 584 ps at tt_25C_1v80, 748 ps at ss_125C_1v71 and 878 ps at ss_m40C_1v71, against 353, 507 and 484 ps before, while the edge detector's pulse stayed at 192, 247 and 225 ps. The crossings bench (`signoff sim signoff/yanvel.toml crossings --corner tt_25C_1v80`, outside CI) gives `edge_pulse_max_ps` 209.2 ps against its 250 ps. In the same run `crossing_ref_buf` missed its 150 ps with 164.5 ps, as before this change.
