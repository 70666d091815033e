# Trim step against the stage delay over bands, range and corners

The trim's step is now counted over a swing and a current that both follow the line stage. Every trim discharges its node `n` with a current from a band mirror in the shared block `trim_bias`, and a clamp takes that current over from the output node `o` once `n` has fallen to a level set by a copy of the stage's load. The code's charge is therefore counted from vdd down to the clamp level, a fixed fraction of the stage swing, and the current falls with the band as the stage delay grows. The first trim counted its charge from vdd to an inverter threshold near vdd/2 with a copy of the tail current in every band, so its step over `d` fell about 1.5 times across the control range and 5.7 times from band 0 to band 7.

## Design

`trim_bias` (one for the clock core) holds the following.

| part | devices | role |
|---|---|---|
| taps | poly resistor and MIM plate on each of `vbn` and `vbp`, about 25 ns | gate-only taps, so no trim kick reaches the line's bias |
| tail copy | a third of a cell tail into an lvt pmos mirror, 2 um long | `I_tail / 3` into the bank |
| band mirror | diode units of 1 by 0.5 um: 3 fixed, 2, 4 and 8 on `b0`, `b1`, `b2` through drain switches | bank voltage for `I_tail / 3 x 3 / (3 + 2 b0 + 4 b1 + 8 b2)` a 3 units, the band loads' 0.67, 1.33 and 2.67 |
| `vbt` | poly resistor (13 kohm) and four MIM plates (8 pF) | every trim's current source, 10 units |
| `mid` | half-size copy of a cell's load pair at three eighths of the tail current | a fixed fraction of the stage swing above `vctrl` (0.61 and 1.04 V at the ends of the range at tt) |
| `vclamp` | pmos-fed copy of the clamp at a sixteenth of its current density, on `mid`, with a matching sink and a 2 pF plate | the clamp's gate, one gate-source voltage above `mid` |

Each `edge_trim` keeps the input buffer, the starved inverter on `n` and the six MOS gate capacitors of the first cell. Its current source has 10 band-mirror units, so it draws 1.1 `I_tail` in band 0 and 0.20 `I_tail` in band 7. An lvt clamp (4.2 by 0.15 um) from `o` to `n` with its gate on `vclamp` and a pmos precharge on `o` replace the output inverter's input, and the output inverter now reads `o`. While the input is low, `n` and `o` sit at vdd and no current flows. After the input rises, `n` falls until the clamp conducts, the clamp then carries the whole current from `o`, and `o` falls steeply to the output inverter's threshold. The delay is `[C_n (vdd - V_clamp) + C_o (vdd - V_o)] / I`, in which only `C_n` holds the code, so the step is `C_unit (vdd - V_clamp) / I` and carries no slope-dependent term from a comparator. The clamp's copy runs at a sixteenth of its current density, so the clamp level lies below `mid` by a gate voltage difference that grows with the current. That lengthens the step in the fast bands, at the fast end of the range and in the slow process, where the stage delay holds more that does not scale with the load.

The bit drivers' pull-downs follow the bits' weights (0.42 um for bits 0 and 1, then 0.84, 1.68, 3.36 and 6.72 um), so every bit's charge lags by the same rc and the code stays binary. Bits 3 to 5 were resized for those drivers from the block decks at tt: with the old widths bit 5 weighed 43 units of bit 0 instead of 32. The drivers' common loss still makes the step grow with the code: the upper half's steps run about 15% above the lower half's at the fast end of band 0, where `n` falls fastest, and about 6% in band 7.

The topology was chosen over the comparator that the plan suggested because a comparator fast enough for `n`'s steepest fall (about 6 mV/ps at code 0 and 800 MHz) needs 30 to 50 uA of static current in each of the 22 trims. The clamp draws current only while it switches, adds two devices a trim (clamp and precharge) where a comparator adds five, and its bias is shared.

| | before | after |
|---|---|---|
| transistors a trim | 27 | 29 |
| 22 trims | 594 | 638 |
| shared | 1 resistor, 1 MIM plate | `trim_bias`: 18 transistors, 3 resistors, 7 MIM plates |
| core total for the trims | 596 elements | 666 elements (656 transistors) |

Nodes for a noise source: the switching node of trim `xtrK` or `xtfK` is `xcore.xtrK.n` (the timed fall) and `xcore.xtrK.o` (the clamp's output), and the shared bias nodes are `xcore.vbt` (behind 13 kohm and 8 pF) and `xcore.vclamp` (2 pF on the copy's output), with `xcore.xtb.vbnf`, `xcore.xtb.vbpf`, `xcore.xtb.mid` and `xcore.xtb.bank` inside the block.

## Trim bench

`bash benches/blocks/trim_step.sh [CORNER...]` builds the clock core without its launcher: a driven `x` and `xb` through a cmos driver, the line with its converters, replica and band loads, `trim_bias`, all 22 trims with their tap buffers and edge detectors, and `vctrl` through a resistor into 1.8 pF. Each launch gives `d` from the crossings of the first and tenth phase stages on both edges and each trim's delay from its input's rising edge to its output's. The sweep sets the 22 trims to codes 0, 3, ..., 63 and takes the step as the slope of delay against code, in every band at both ends of `benches/control_range.txt`, at a 20 ps largest time step (the slope moved under 0.1% against 5 ps). The 800 MHz point is found in the preset band of `benches/loop_presets.txt` by two runs, and there every trim is run at code 32 and at three code sets that hold codes 0 to 63, at a 5 ps largest step; each code's delay is taken less its own trim's delay at code 32.

`x` falls nine estimated stage delays after it rises, as the launcher's does, with the estimate taken on the long side. With `x` falling four or six stages in, `d` at the slow end of band 0 at tt read 3.4% and 6.6% shorter than with it ten stages in, and 11.5 stages in, 1.9% longer, so `d` depends on the launch's timing at the 2% level.

## Results

The trim bench ran on the working tree at 05:27 UTC (the three corners side by side, 19.8 minutes). Step over `d` in %, with `d` from 156 ps (ff, band 0, `vctrl_min`) to 3700 ps (ss 125 C, band 7, `vctrl_max`) and the step from 1.42 to 32.5 ps:

| band | tt, vctrl_min | tt, vctrl_max | ss 125 C, vctrl_min | ss 125 C, vctrl_max | ff -40 C, vctrl_min | ff -40 C, vctrl_max |
|---|---|---|---|---|---|---|
| 0 | 0.860 | 1.013 | 0.767 | 0.945 | 0.905 | 1.060 |
| 1 | 0.922 | 1.011 | 0.812 | 0.902 | 1.012 | 1.117 |
| 2 | 0.943 | 1.008 | 0.838 | 0.899 | 1.040 | 1.122 |
| 3 | 0.949 | 0.999 | 0.841 | 0.879 | 1.051 | 1.136 |
| 4 | 0.966 | 1.007 | 0.875 | 0.906 | 1.057 | 1.124 |
| 5 | 0.967 | 0.997 | 0.873 | 0.889 | 1.061 | 1.130 |
| 6 | 0.970 | 0.994 | 0.881 | 0.888 | 1.064 | 1.124 |
| 7 | 0.969 | 0.987 | 0.879 | 0.878 | 1.070 | 1.126 |

| corner | mean, % | spread about the corner's mean | 800 MHz point | step, ps | step over `d`, % | worst code step |
|---|---|---|---|---|---|---|
| tt_25C_1v80 | 0.973 | -11.5 to +4.1% | band 2, 0.653 V, `d` 628.7 ps | 5.94 | 0.94 | 0.33 of a step off (47 to 48) |
| ss_125C_1v71 | 0.872 | -12.0 to +8.4% | band 1, 0.586 V, `d` 615.4 ps | 5.11 | 0.83 | 0.36 (31 to 32) |
| ff_m40C_1v89 | 1.075 | -15.9 to +5.7% | band 4, 0.700 V, `d` 630.7 ps | 6.63 | 1.05 | 0.36 (47 to 48) |
| ss_m40C_1v71 (run alone at 06:11 UTC, 18.9 minutes) | 0.823 | -4.6 to +13.0% | band 1, 0.498 V, `d` 629.0 ps | 5.20 | 0.83 | 0.39 (31 to 32) |
At ss -40 C the first run missed the last trim's edge at the slow end of bands 3 to 6, so the stop was lengthened by three estimated stage delays and a missing trim edge now stretches it; the other three corners had found every delay before that change. Over the three corners the mean is 0.973% and the spread -21.2 to +16.8%, so the 5% asked for is not met; with ss -40 C (0.785 to 0.930%) the four corners' mean is 0.936% and the spread -18.0 to +21.4%. Within a corner the fast end of band 0 is the low outlier and the rest lie within about 6%. At the 800 MHz point every one of the 63 code steps lies within half a step of the mean at all four corners, from 0.64 of the mean (47 to 48, where bits 0 to 3 give way to bit 4 under bit 5, and 0.73 to 0.79 from 15 to 16) to 1.39 (31 to 32, ss -40 C), and the step is under the 8 ps allowed. The first trim's step at the same points was 4.4 to 5 ps, about 0.75% of `d`.

## Line bench

The trims sit after the tap buffers' branch, so the line's rows must not move. The line bench (`signoff sim signoff/yanvel.toml line`, design runs on the working tree at 05:51 and 05:57 UTC with this cell, 11.9 and 10.4 minutes beside other runs) gave the following, against the CI run of 3cd7a8c.

| figure | tt_25C_1v80 | CI | ss_m40C_1v71 | CI |
|---|---|---|---|---|
| `r_ps` (reset_path) | 152.9 | 153.0 | 260.9 | 258.1 |
| lowest fout, MHz | 192.7 | 192.8 | 125.2 | 125.3 |
| highest fout, MHz | 2167 | 2168 | 1786 | 1787 |
| least band overlap, % | 62.3 | 62.2 | 65.1 | 65.2 |
| `d` of the fastest band, ps | 223.1 | 223.0 | 266.9 | 266.9 |

## Limits of a separable step

The line's stage delay is not `C (1 + 0.67 b)` times one function of `vctrl`. Its ratio from band 0 to band 7 differs between the ends of the range and between corners (design runs of the line alone on the working tree at 03:59 to 04:20):

| corner | d, band 0 to 7, fast end, ps | ratio | slow end, ps | ratio |
|---|---|---|---|---|
| tt_25C_1v80 | 231 to 952 | 4.12 | 527 to 2627 | 4.99 |
| ss_125C_1v71 | 356 to 1435 | 4.03 | 693 to 3701 | 5.34 |
| ss_m40C_1v71 | 274 to 1304 | 4.76 | 753 to 4027 | 5.35 |
| ff_m40C_1v89 | 156 to 612 | 3.91 | 366 to 1646 | 4.50 |

At tt both ends fit `d = t_f + C R (1 + 0.67 b)` with `t_f` about 76 ps that does not scale with the current. Any step of the form `f(band) g(vctrl)` therefore spreads by at least about 15% between band 0 and band 7 over these cases, and the corners' means differ as well, the fast corner's step over `d` being about a quarter above the slow corner's. The clamp copy's density ratio is the one non-separable term in this design, and it covers only part of `t_f`.

## Attempts

All attempts before the last two were block decks outside the project (nine trims on one driven edge behind `trim_bias` and a replica, `d` from line decks of the same corner), design runs on the working tree between 03:58 and 05:00. Steps are over `d` unless named.

| attempt | change | figures | cause and fix |
|---|---|---|---|
| 1 | mirror comparator (lvt pair, regular pmos mirror, tail 3 units) against the mid-swing, 12-unit source | tt band 0: step 0.77 ps at the slow end, code steps 0.03 to 8 times the mean; `o` fell in 0.5 ns | the pmos mirror's 1 V threshold and the small tail made the comparator slew-limited |
| 2 | lvt pmos mirror, tail half the trim's current, 6-unit source | tt band 0: 1.23% slow end, 0.96% fast end; steps of the lowest codes 0.2 to 0.9 of the mean | the comparator's delay still depended on `n`'s slope; replaced by the clamp |
| 3 | clamp at the mid-swing (quarter-tail copy), clamp 1 by 0.35 um | tt bands 0 and 7: 1.80 to 2.52%, spread -16 to +18% | `vclamp` needed to exceed vdd at the slow end and its pmos feed left saturation, pulling `mid` to 1.0 V; clamp level moved to three quarters of the swing |
| 4 | three quarters of the swing, 15-unit source of 1 by 2 um units | code 63 took 23% more than the sum of the bits | the source's overdrive was 0.5 V and it left saturation as `n` reached 0.4 V; units made 2 by 1 um and the source 8 units |
| 5 | copy at a fifth of the current in a fifth of the width | tt bands 0 and 7: 1.12 to 1.41%, spread -10 to +13%; bit 5 too heavy | top bits resized |
| 6 | bank base of 4 units, 10-unit source, copy at a quarter of the density | tt band 7 over band 0 step 3.5 against 4.1 to 5.0 for `d`; spread -10.5 to +25% | base back to 3 units |
| 7 | copy at a sixteenth of the density, 8-unit source | block decks: spread -4.7 to +8.7% at tt, -7.3 to +12.6% at ss 125 C, -6.0 to +3.7% at ff, -7.1 to +14.0% at ss -40 C | the block decks fired nine trims at once, whose sources' kicks on `vbt` raised their own current; see attempt 8 |
| 8 | attempt 7 in the trim bench (design run on the working tree, 05:00 to 05:16 UTC, 15.4 minutes) | step over `d` 1.258% at tt (-14.3 to +4.7%), 1.098% at ss 125 C (-16.8 to +4.9%), 1.409% at ff (-16.0 to +5.1%), all -27.2 to +18.0%; steps at 800 MHz 7.70, 6.32 and 8.83 ps; worst code step 0.93, 0.74 and 1.13 of a step | codes of other trims moved a trim's delay: all at 32 against a mix of 0 and 63 moved the ninth phase's trim by 5.6 ps, through about 1 mV on `vbt` from the sources' gate charge; `vbt` given 8 pF behind 13 kohm and sources and units 0.5 um long (1.3 ps), 10-unit source for a step under 8 ps |
| 9 | attempt 8 with those changes, the present cell | the results above | |
