# Control logic

The control logic is synthesisable SystemVerilog in `rtl/`, one module a file, with `yanvel_ctrl` as the top. Every flop is clocked by the rising edge of the buffered reference `ref` and has an asynchronous reset, so the outputs are known in reset with the reference stopped. The logic starts the loop at minimum delay, searches the bands on the `vc_window` flags by halving the bands left at each move, guards against harmonic lock, declares lock and loss of lock from the `lock_window` flags, moves the band of a locked loop whose `vctrl` has drifted past a window threshold, and holds the register block with the edge trim codes. There are no delays and no initial blocks, so the same sources serve Verilator, Icarus and Yosys.

| module | contents |
|---|---|
| `yanvel_ctrl` | top, output gating by the hold |
| `yanvel_sync` | two-flop synchroniser for the analog flags |
| `yanvel_hold` | reset and lost-reference hold, released through two flops |
| `yanvel_sequencer` | start-up sequencer, band search, harmonic protection, window in lock, cycle count |
| `yanvel_lock_detect` | lock and loss-of-lock counters |
| `yanvel_regs` | register block and trim codes |

## Ports

| port | direction | width | description |
|---|---|---|---|
| `clk` | in | 1 | buffered reference `ref` |
| `rst_n` | in | 1 | asynchronous reset, active low |
| `early` | in | 1 | `dn` outlasted the window after `b` in `lock_window`, so the line is short and the detector asks for more delay |
| `late` | in | 1 | `up` outlasted the window after `a` in `lock_window`, so the line is long and the detector asks for less delay |
| `low` | in | 1 | `vctrl`, seen through `vc_window`'s sense filter of about 50 ns, below a threshold that follows the low end of the control range just inside it (27 to 72 mV above it over the sign-off corners and crossings in the window's testbench) |
| `high` | in | 1 | `vctrl` above the gate of a diode-connected copy of the line's load in `vc_window`, which follows the top of the control range (0.66 to 0.87 V over the corners), near the maximum-delay end |
| `harmonic` | in | 1 | `ph5` or `x` high at the reference edge in the launcher, which holds that edge's launch until `ph5` falls |
| `lost` | in | 1 | no reference edge for 60 to 150 ns in `ref_monitor`, acts asynchronously |
| `reg_we` | in | 1 | register write on the rising `clk` edge |
| `reg_re` | in | 1 | read strobe, clears the sticky status bits when the status is read |
| `reg_addr` | in | 5 | register address |
| `reg_wdata` | in | 8 | write data |
| `reg_rdata` | out | 8 | combinational read of `reg_addr` |
| `band` | out | 3 | band bits `b2..b0`, 0 is the fastest band |
| `en` | out | 1 | replica bias enable |
| `pump_en` | out | 1 | charge pump enable |
| `preset` | out | 1 | loop filter preset |
| `presethi` | out | 1 | preset level select, maximum-delay end |
| `pfd_rst` | out | 1 | detector held in reset |
| `launch_rst` | out | 1 | launcher held in reset |
| `lock` | out | 1 | lock declared |
| `cal_fail` | out | 1 | calibration failed |
| `trim_rise` | out | 60 | rising-edge trim codes, phase k in bits 6k-1:6k-6 |
| `trim_fall` | out | 60 | falling-edge trim codes, phase k in bits 6k-1:6k-6 |

The loop filter decodes its two preset inputs as below, so `presethi` acts only together with `preset`. The logic raises `presethi` only while `preset` is high.

| `preset` | `presethi` | `vctrl` and `vs` |
|---|---|---|
| 0 | either | not preset |
| 1 | 0 | just above the `low` threshold, minimum delay |
| 1 | 1 | just under the `high` threshold, maximum delay |

Both levels follow the control range. In the filter's testbench over the sign-off corners and crossings the minimum-delay level is 0.408 to 0.622 V, 24 to 93 mV above the `low` threshold, and the maximum-delay level 0.640 to 0.927 V, 27 to 73 mV under the `high` threshold (the note "loop_filter: preset levels that follow the control range"), so a preset never sets `low` or `high` by itself.

## Registers

| address | name | access | reset | bits |
|---|---|---|---|---|
| 0 | `ctrl` | RW | 0x01 | 0 `run`, 1 `force`, 2 `manual` |
| 1 | `start_band` | RW | 0x03 | 2:0 band at which calibration starts |
| 2 | `band_override` | RW | 0x00 | 2:0 band while `force` is set, taken through a preset (section "Band moves") |
| 3 | `lock_count` | RW | 0x20 | 7:0 clean cycles before lock is declared, 0 acts as 1 |
| 4 | `status` | RO | 0x00 | status bits 4:0 (below), 7:5 band in use |
| 5 | `count_lo` | RO | 0x00 | 7:0 of the cycle count |
| 6 | `count_hi` | RO | 0x00 | 15:8 of the cycle count |
| 7 | none | RO | 0x00 | reads 0 |
| 8 to 17 | `trim_rise` of phase 1 to 10 | RW | 0x20 | 5:0 rising-edge trim code of phase k at address 7 + k |
| 18 to 27 | `trim_fall` of phase 1 to 10 | RW | 0x20 | 5:0 falling-edge trim code of phase k at address 17 + k |
| 28 to 31 | none | RO | 0x00 | reads 0 |

Unused bits read 0 and writes to read-only addresses are ignored. The reset value of `start_band` is the middle band 3, from which the halving search reaches any band in three moves (section "Band search and harmonic protection").

Each status bit is set by one event only. Bits 1, 2 and 4 are sticky and are cleared by a rising `clk` edge with `reg_re` high and `reg_addr` at 4, and an event in the same cycle as the clear wins.

| bit | name | set by | cleared by |
|---|---|---|---|
| 0 | lock | lock declared (section "Lock") | any fall of lock, a level and not sticky |
| 1 | loss of lock | a fall of lock from any cause: the loss rule, a harmonic or a window move in lock, `lost` while locked, `run` cleared or a new forced band in lock | a strobed read |
| 2 | harmonic | `harmonic` for 4 consecutive cycles with the detector running, the length on which the sequencer acts | a strobed read |
| 3 | calibration failed | a calibration failure (section "Band search and harmonic protection") | the start of the next calibration, a level |
| 4 | reference lost | `lost`, recorded on the first edge of the returning reference | a strobed read |

`lost` raised while the loop is not locked sets bit 4 and leaves bit 1 alone. While `lost` is high, bit 4 reads 1 without a clock, and bit 1 reads 1 if lock was set on the edge before `lost` cleared it. A single edge with `harmonic`, as from one late reference edge, sets no bit.

The cycle count is the number of reference edges from the edge that starts a calibration to the edge that declares lock. It saturates at 0xffff and stays frozen in lock. It restarts at every new calibration (from `HOLD`, on a harmonic or a window move in lock, after the reference returns, on leaving manual mode out of lock), at a loss of lock and on entering manual mode out of lock. After a loss of lock it therefore counts the edges to the relock. Band moves and harmonic restarts within one search do not restart it.

## Edge trims

Every phase has two 6-bit trim codes. The rising-edge code sets the trim cell after the phase converter's true output, and the falling-edge code the one after its complement output. A larger code gives a later edge, over codes 0 to 63. At the 800 MHz point of ss 125 C the step is 4.4 to 5.0 ps a code, as the spacing bench reads it from two probe trims in each of its twenty samples (commit 240c3a0, outside CI); no bench of the logic measures it. Every code resets to 32, the middle of the range. The logic only holds the codes and drives them on `trim_rise` and `trim_fall`, and nothing in the sequencer reads them.

The codes are set at test and are not kept through a reset. With every code at 32 and the loop locked at the operating frequency, the twenty output edges of one reference cycle are measured. The rising edges and the falling edges each form a wave from the first edge of that wave. One stage gap for both waves is chosen so that the largest move of an edge onto an even spacing from its wave's first edge is least, and each code is 32 plus that edge's move divided by the step, rounded and clamped to 0 to 63. The codes must then be written after every reset, one register write each. The spacing bench computes its codes this way (`yanvel-meas trim`, `doc/measurement.md`).

The codes hold only in the band in which they were found. An edge's deviation changes between bands: on the first trim cell, codes found in band 0 and applied in band 1 at ss 125 C left 35 to 42 ps where they left 9 to 12 ps when the band stayed, and on the band-following trim codes found at test in band 1 and applied in band 0 at ss 125 C leave 13.6 to 34.6 ps over the twenty samples, against 6.3 to 23.7 ps in band 1 (the note "Edge trim codes across bands and conditions"). The band in which the codes were found is therefore written to `start_band` with them, after every reset. Every calibration then starts in that band and ends there wherever its lock point lies between the `vc_window` thresholds at the running condition. A move to another band is taken only at the ends of the control range, by the search or by a window move in lock, and the spacing is then not trimmed for the new band. A part that runs at another frequency is trimmed at that frequency.

The transistor benches tie the trim cells to mid-code on the rails. Their Icarus top `yanvel_ctrl_cosim` has every port of `yanvel_ctrl` but the trims, because the d_cosim shim takes no port wider than 32 bits (the note "logic: trim outputs hang the d_cosim deck").

## Sequencer

The sequencer runs the states below in order. Every output is registered from the next state, so it changes on a clock edge without glitches.

| state | `en` | `launch_rst` | `pfd_rst` | `preset` | `presethi` | `pump_en` | length |
|---|---|---|---|---|---|---|---|
| `HOLD` | 0 | 1 | 1 | 1 | 0 | 0 | reset state, left when `run` is set |
| `PRESET` | 1 | 1 | 1 | 1 | end | 0 | 64 cycles, counted again at every band move |
| `LAUNCH` | 1 | 0 | 1 | 1 | end | 0 | 2 cycles |
| `ARM` | 1 | 0 | 1 | 0 | 0 | 1 | 1 cycle |
| `TRACK` | 1 | 0 | 0 | 0 | 0 | 1 | until a restart or a failure, flags ignored for the first 8 cycles |
| `FAIL` | 1 | 0 | 1 | 1 | 0 | 0 | until reset, `run` cleared or `manual` set |
| `MANUAL` | 1 | 0 | 0 | 0 | 0 | 1 | while `manual` is set |

The release order is therefore launcher first, then filter preset and pump together, then the detector. A restart (band move, harmonic, reference return, leaving manual out of lock, a relock that stalls) enters `PRESET` on the edge that decides it and runs the same sequence, with `presethi` set only for a move to the maximum-delay end. A loss of lock is not a restart. A band move out of `TRACK` changes the band on the next edge (below). The timeline from reset, with edge 1 the first rising `clk` edge after `rst_n` rises, is:

| edge | event |
|---|---|
| 1, 2 | reset released through two flops, outputs as in reset |
| 3 | `en` rises, `PRESET` at the minimum-delay end in `start_band`, count starts |
| 67 | `launch_rst` falls |
| 69 | `preset` falls, `pump_en` rises |
| 70 | `pfd_rst` falls |
| 79 | first edge that acts on a flag |
| 110 | earliest lock with `lock_count` at 32, count 107 |

The 64 cycles of `PRESET` are sized from the filter's preset path. The divider (about 10 kohm, switched on only under preset) and the 16 um preset switches relax `Cs + Cp` with a time constant of about 10 ns in band 0 and 52 ns in band 7 at tt, and up to 71 ns in band 7 at ss 125 C (the fit's `preset_settle` records, the note "Preset settling in the upper bands"). 64 cycles are 800 ns at 80 MHz, over eleven time constants in every band and corner. The launcher reset is held through the whole preset, far longer than the line takes to empty (under 6 ns for twelve stages at the slowest band), and the replica bias, enabled on the same edge, has the same time to start. `LAUNCH` lets two launches pass with `vctrl` still held, so that the detector leaves reset on a running line. The pump is enabled one cycle before the detector leaves reset so that no detector pulse is lost. The detector is armed by the first falling edge of `a` and makes its first compare in the next cycle. `lock_window` latches its flags after the window, and two synchroniser flops follow, about five cycles in all. The sequencer therefore ignores every flag for 8 cycles after the detector leaves reset.

`run` cleared parks the sequencer in `HOLD` from any state except `MANUAL`. Setting it starts a calibration from `start_band`. After reset `run` is already set, and the band follows `start_band` until `launch_rst` falls, so a `start_band` written during the first preset still takes effect, and the preset time then starts again from the move.

## Band moves

The band bits also switch the loop filter's plates, and a plate switched on a running loop dumps its charge onto `vctrl`. The band output therefore changes only on an edge with `preset` asserted both before and after it, which is an edge from `HOLD`, `PRESET`, `LAUNCH` or `FAIL` that does not leave the preset. Every move in `PRESET` or `LAUNCH` starts the 64 cycles of `PRESET` again, so the filter settles at the new plates before the launcher is released. Because the band and the preset flops switch on the same edge in no set order, a move decided in `TRACK` first enters `PRESET` and changes the band one edge later.

| path | the band moves on |
|---|---|
| calibration start (reset or `run` set) | the edge that enters `PRESET`, to `start_band` |
| `start_band` written in the first preset | the next edge, and the preset time starts again |
| search up or down, harmonic with `low` or after a preset to the minimum-delay end, window in lock | the edge after the one that decides the move |
| harmonic without `low` after a preset to the maximum-delay end, reference return, a relock that stalls | no move, the search restarts in the band in use |
| loss of lock | no move and no preset |
| `force` set or `band_override` written in `ARM` or `TRACK`, in lock or not | the edge after the restart that it causes |
| the same in `HOLD`, `PRESET`, `LAUNCH` or `FAIL` | the next edge, with the preset time started again in `PRESET` and `LAUNCH` |
| the same in manual mode, or with `manual` set in the same write | as above, and manual mode starts on the edge after the move |

A new forced band written in lock is taken as a new calibration. Lock falls (status bit 1 is set), the count restarts and the loop relocks in the forced band after the whole preset. Clearing `force` keeps the band in use, and the search goes on from it.

Manual mode has no preset and is entered at once, also on the edge after a move in `HOLD`. Its band moves land under a preset and never on a locked loop, but the filter is not given the preset time to settle at the new plates, and the loop starts from where the short preset left `vctrl`. To start manual mode at a new band from a settled filter, `force` and `band_override` are written first and `manual` is set once `launch_rst` has fallen.

## Band search and harmonic protection

Delay grows with the band at every `vctrl`, so a band whose lock point lies above the `vc_window` high threshold (or which has none, being too fast) tells that every faster band is too fast as well, and a band that is too slow tells the same of every slower band. The search therefore keeps the range of bands that can still lock, from `fastest` to `slowest`, which is 0 to 7 at the start of every search, and each move goes to the middle of the bands left on the side it is told to go. A move to slower bands goes from band `b` to `(b + 1 + slowest + 1) / 2` and the range starts at `b + 1`. A move to faster bands goes to `(fastest + b - 1) / 2` and the range ends at `b - 1`, both rounded down. The halving allows three band moves at most from any start band, and with `start_band` at its reset value of 3 the paths are 3, 6, 7 or 3, 6, 4, 5 towards slower bands and 3, 1, 0 or 3, 1, 2 towards faster ones. The range opens to 0 to 7 again at every calibration start, in lock, in `HOLD` and while `force` is set.

In `TRACK`, before lock and after the 8 ignored cycles, the synchronised flags are examined in the order of the table, and the first that applies acts on that edge.

| condition | action |
|---|---|
| `harmonic` for 4 consecutive cycles, with `low` or after a preset to the minimum-delay end | to the middle of the faster bands left, preset to the minimum-delay end, or calibration failure if the band is the fastest left |
| `harmonic` for 4 consecutive cycles, without `low` after a preset to the maximum-delay end | preset to the minimum-delay end in the same band |
| 1024 cycles in `TRACK` without lock or restart | calibration failure, or a new calibration in the same band after a loss of lock |
| `harmonic` in fewer than 4 consecutive cycles | nothing, the window flags are held back |
| `high` and not `late` | to the middle of the slower bands left, preset to the minimum-delay end, or calibration failure if the band is the slowest left |
| `low` and not `early` | to the middle of the faster bands left, preset to the maximum-delay end, or calibration failure if the band is the fastest left |
| otherwise | count clean cycles towards lock |

`high` while the detector asks for more delay (`early`) is the basic band move. The move is also taken with a quiet detector, because a loop that settles past a window threshold has no room left for drift, and the band must change before lock is declared there. `high` while the detector asks for less delay (`late`) is the normal state just after a preset to the maximum-delay end and is left alone, and `low` with `early` likewise after a preset to the minimum-delay end.

The start at the minimum-delay end keeps the loop off harmonics, because the line only grows longer from there. The preset never sets `low`, so a band that is too slow for the reference at its shortest is seen in one of two ways. Where the line is longer than a period but `ph5` still falls before the next reference edge, every compare finds `b` late and the pump pulls `vctrl` under the `low` threshold, which gives `low` with `late`. Where `ph5` is still high at the edge (the loop delay over 1.14 to 1.16 periods by the fits' `harmonic` records), the launcher holds each launch until `ph5` falls, so the line keeps running at its own pace with every `a` ahead of the `b` before it, and `harmonic`, which samples `ph5` or `x`, reads 1 at every edge. A lasting `harmonic` after a preset to the minimum-delay end is taken as a band too slow at its shortest. Both cases move to faster bands, and neither lets the loop reach a harmonic lock. A move to a faster band on `low` presets to the maximum-delay end, where the new band's lock point is expected. If that end is itself a harmonic, `harmonic` without `low` presets again to the minimum-delay end of the same band, and a `harmonic` that lasts there moves on to the faster bands left. `harmonic` must last 4 cycles before it acts, since one late reference edge shortens the next period and raises it for that edge alone, and a harmonic lock raises it in every cycle.

The search was run on the model from every start band 0 to 7 at 40 and 80 MHz at the committed fit of every corner (logic-bench case `start_bands`), and every run ended in lock. On transistors it was run from band 6 at 80 MHz at tt_25C_1v80 only (the slow-band bench, row `slow_band_start`), where the line keeps running, `low` rises and the search leaves band 6 for band 2 on edge 89 (the note "Whole loop from reset in band 6"). The launch bench (row `line_running`) shows the line running with the filter at its minimum-delay preset in every band at 40 and 80 MHz at every corner. No other start band, reference or corner has been run on the whole transistor loop.

When two adjacent bands are too fast and too slow in turn, as for a reference above the range where no band's lock point lies between the window thresholds, the range left closes and the search fails. A reference so fast that the pump gets no time in the period (the detector's range ends at the share slot) leaves `vctrl` at the preset with neither a window move nor lock, and the stall count of 1024 cycles fails the search. Both are cases of the directed testbench, which drives the flags by hand. After a calibration failure the sequencer parks in `FAIL` with the band at the end reached and raises `cal_fail`, which stays set until the next calibration starts. A lost reference does not leave `FAIL`.

With `force` set the band follows `band_override` through a preset, the window flags and the stall count cause no band move and no failure, and a lasting `harmonic` presets and restarts in the forced band.

## Lock

A clean cycle is one with neither `early` nor `late`. Lock is declared on the edge of the `lock_count`-th consecutive clean cycle, so any bad cycle before lock starts the run again.

In lock a bad cycle counts up and a clean cycle counts down, down to 0, and lock is lost when the count reaches 128. A disturbance that the loop pulls in by itself leaves a run of bad cycles while the error decays and is then followed by clean ones, and the loss rule must not act on it. A missing reference edge, a reference edge late by 30% of a period and a reference step of 3% lasting 0.5 us gave at most 44 bad cycles at 40 and 80 MHz at every corner's fit (`bash benches/logic.sh` on commit 19279df, case `short_excursion`). A reference that the band cannot follow gives a bad cycle in every cycle, and lock falls 128 cycles after the error starts, unless a window move comes first. The rule also holds under an error with scattered clean cycles, which counts up as long as more than half of the cycles are bad.

A loss of lock sets status bit 1, restarts the count and neither presets nor moves the band. The sequencer stays in `TRACK` out of lock, where the window flags act at once, so a loop that can recover in its own band relocks there after `lock_count` clean cycles, and one that has run against a window threshold moves the band. If neither lock nor a move comes within the 1024-cycle stall count, the sequencer starts a new calibration in the band in use, and a second stall fails it.

A lasting `harmonic` in lock clears lock and presets and restarts the search in the band in use. Any fall of lock sets status bit 1.

In manual mode the pump is on, there is no preset, the detector and launcher run and the sequencer is held, but lock detection stays live and loss of lock is recorded without a restart. Clearing `manual` in lock continues in `TRACK` with lock kept. Clearing it out of lock restarts calibration from the band in use. A new forced band in manual mode leaves it for one preset edge, as in the section "Band moves".

## Window in lock

In lock the window flags act on a lasting excursion. When `high` without `late`, or `low` without `early`, has held for 64 consecutive cycles, the band moves by one band towards the side of the flag, slower on `high` with a preset to the minimum-delay end and faster on `low` with a preset to the maximum-delay end, and a new search starts from there. Lock falls through the preset, status bit 1 is set and the count restarts. One band is enough because the loop was locked in range and has drifted out of it, and a search from the new band goes on in halves if the new band does not hold either. In the slowest band on `high` or the fastest on `low` the lock is kept. A pull-in of a few tens of cycles past a threshold does not move the band.

This covers a loop left past a threshold by a forced band once `force` is cleared, as well as a drift of temperature or supply after lock. In the first case the band moves about 66 cycles after the release (64 and the synchroniser), and in the second once the drift has carried `vctrl` past the threshold for 64 cycles.

## Lost reference

`lost` sets the hold flops asynchronously, and they are released by two `clk` edges after `lost` falls. While the hold is set, `preset` is forced high, `presethi` and `pump_en` low, and `pfd_rst` and `launch_rst` high, all without a clock. `lost` also clears the lock flop asynchronously and makes status bit 4 read 1, and bit 1 as well if the loop was locked. When the reference returns, `ref_monitor` drops `lost` just after the first returning edge, so the hold covers the first three edges and the preset counts from the third. The sequencer then calibrates again from the band in use (not from `start_band`), and the status bits stay set until read. Reset uses the same hold flops, so the reset release is also synchronised by two flops. A separate two-flop chain that is cleared only by reset tells the two causes apart.

A reference slower than the monitor allows raises `lost` between its edges, and the restarts would never let the search end. The sequencer therefore counts the reference edges that find `lost` raised since the previous edge, and the 8th such edge without a lock in between is a calibration failure. A stop and return counts one or two, so up to four stops are tolerated before a lock. Such a reference present from reset never releases the hold, so with `run` set the count also runs in `HOLD`, and the failure is raised from there. The count is cleared by a lock, by `run` low, in manual mode and when the hold is released in `HOLD`.

Each flop has one asynchronous control, because the synthesis front end does not accept a flop with both an asynchronous set and reset. The sticky status bits are therefore ordinary flops set on the edges of the hold, with `lost` added in the read path. A flop that follows `lock` on every edge and is cleared only by reset keeps the lock of the edge before `lost`, so bit 1 tells a lost reference that took a lock from one that found none.

## Synchronised flags

`early`, `late`, `low`, `high` and `harmonic` each pass a two-flop synchroniser, so the sequencer acts on edge n on the level sampled at edge n-2. `lost` is not synchronised, since the reference that would clock a synchroniser has stopped. `rst_n` is asserted asynchronously and released through the hold flops. The register inputs are synchronous to `clk`.

## Verification

`make logic-test` runs the checks below, and `make test` includes it. The directed testbench `tests/logic/yanvel_ctrl_tb.sv` drives the flags by hand at 80 MHz and checks start-up order and edge counts, lock after the count, a loss only after a sustained error with runs of 100 bad cycles tolerated, no preset at a loss and the relock in the same band, a new calibration when the relock stalls, band moves on `high` and on `low` in both detector directions to the middle of the bands left, the window flags with a quiet detector before lock, short excursions ignored in lock and lasting ones moving one band, a search that closes between two adjacent bands and fails, a search that stalls and fails, calibration failure at both ends, a search from band 0 to failure through bands 4, 6 and 7, harmonic with `low`, after a preset to the minimum-delay end without `low` (a move to faster bands), after a preset to the maximum-delay end without `low` (a preset of the same band to the minimum-delay end, and a move to faster bands on the next), in the fastest band, for fewer than 4 cycles in lock and for 4 in lock, `lost` with the clock stopped and its return, `lost` before lock without a loss of lock, `lost` in every cycle during the search and from reset, force and manual modes, a forced band changed in lock, in the launch and in manual mode, a `start_band` written late in the first preset, the loop bench's start with `force` and `manual` written in the hold, the registers, one trim code of each edge written and read with the other codes and `ctrl` unchanged, and the count's saturation. Every clock edge of every case also counts the band moves without `preset` before and after the edge, and the last check requires none. The reset test `tests/logic/yanvel_ctrl_reset_tb.sv`, run by `benches/logic_reset.sh`, asserts and releases reset with the clock never toggling, with `lost` low and with `lost` high, and counts the unknown bits of every output, `trim_rise` and `trim_fall` included, and of `reg_rdata` at all 32 addresses.

The results below are from `make logic-test` on commit 3605ae1.

| check | command | result |
|---|---|---|
| lint | `verilator --lint-only -Wall --top-module yanvel_ctrl rtl/*.sv` | clean, no waivers |
| synthesis | `yosys -p "read_slang rtl/*.sv; synth -top yanvel_ctrl; stat"`, the `$_DFF*` cells summed | 247 flops (120 of them the trim codes), no latches |
| directed testbench | `make logic-directed` | 21 cases, 180 passed, 0 failed |
| reset test | `bash benches/logic_reset.sh` | `unknown_outputs = 0` |

The closed loop of the model takes the preset time for its plate checks from `PRESET_CYCLES` of the Verilated sequencer, which the parameter's `verilator public` comment makes visible, so the two cannot differ.

## Logic bench

The logic bench (`benches/logic.sh`, sign-off bench `logic`) closes the Verilated logic around the event-driven model at the committed fit of every corner (`model/fits/`) and runs the sixteen cases below at each. It prints every check, `failures`, `cases` and the reset test's `unknown_outputs`. A failing check stays in the bench and is listed in `signoff/pending`.

| case | run | expected |
|---|---|---|
| `cold_800`, `cold_400` | cold start at 80 and 40 MHz from the default start band | lock within 10 us in a band that has a lock point, held to 30 us |
| `frequency_change` | 40 to 80 MHz 2 us after lock, a harmonic in a slow band | harmonic status bit, lock cleared within 1 us, relock at 80 MHz in a faster band |
| `reach` | 5, 10, 35 and 85 MHz from cold | calibration failure at 5 and 10 MHz, lock at 35 and 85 MHz |
| `stopped_reference` | the reference stopped for 1 us in lock | lock cleared at once, reference lost in the status, relock |
| `drift` | the line slowed by 20% over 20 us after lock | `vctrl` or the band moves, lock at the end in a band that reaches |
| `force_band` | a forced band from reset | the band held, lock |
| `force_change` | a new forced band written 1 us after lock | lock cleared within 0.1 us, relock in the forced band |
| `lock_loss` | a step from 80 to 72 MHz 1 us after lock | no preset and no band move, lock held or regained, loss of lock in the status exactly when lock fell |
| `short_excursion` | a missing edge, an edge late by 30% of a period and a 3% step lasting 0.5 us, each 1 us after lock at 80 and at 40 MHz | no preset, the band kept, lock at the end |
| `sustained_error` | a step from 80 to 40 MHz in lock, which the band in use cannot reach, with that band forced and not; a forced band that reaches 40 MHz (band 1 at ss -40 C on the drawn line) is stepped to the highest reference below 40 MHz, in 5 MHz steps, that it misses | forced: lock cleared by the loss rule within 10 us, loss of lock alone in the status, no preset and no move; free: lock cleared within 10 us and recorded, relock at 40 MHz within 20 us |
| `above_range` | 90, 100, 110, 120, 130 and 150 MHz from cold | lock in a band that has a lock point, or calibration failure, within 20 us |
| `window_in_lock` | the band nearest the preset band whose lock point lies past a window threshold, at the reference nearest 80 MHz (in steps of 0.5 MHz down to 40 MHz) where such a band exists, forced from reset, `force` cleared 1 us after lock, then a drift of 10% over 10 us that takes `vctrl` further out | the band moves towards the threshold's side, lock at the end with `vctrl` between the thresholds |
| `status_bits` | an edge late by 30% in lock, the reference stopped in the first preset, the 40 to 80 MHz change, and the forced sustained error | the late edge raises `harmonic` and sets no sticky bit, the stop before lock sets bit 4 and not bit 1, the change sets bit 2, the sustained error sets bit 1 alone |
| `start_bands` | 40 and 80 MHz from reset with `start_band` written to each band 0 to 7 | lock or calibration failure within 3000 edges, every start band too slow for the reference left, every band move under preset |
| `trim_codes` | the logic alone after reset, a distinct code other than 32 written to each of the twenty trim registers with bits 7:6 set, rising edges of phases 1 to 10 first | every code reads 0x20 and drives 32 from reset, every code reads back with bits 7:6 clear and drives its output, and after every write each other trim register and `ctrl`, `start_band`, `band_override`, `lock_count` and the unused addresses read as before |

`lock_loss` expected a loss of lock and a restart through a preset before the loss rule followed a sustained error. The loop pulls the 10% step in within its band in a few tens of cycles, so lock is now held there.

The closed loop records every change of the band output with the logic's `preset` just before and just after its edge, and the edges that `preset` stays asserted after it. Each case has one check on its runs (`search_up_in_preset`, `search_down_in_preset`, `search_in_preset`, `restart_in_preset`, `moves_in_preset` or `override_in_preset`), which fails on any move without `preset` on both sides of its edge and on any move that `preset` does not outlast by 64 cycles. The cold starts must also make at least one move up (the first is the one from the reset band 0 to `start_band`), the frequency change one down, the reach runs and the sustained error one up, the window case its move, and the two forced cases the move to the forced band, so that the check cannot pass on a case that never moved the band.

On the committed fits every check passes. The 35 MHz reference at ff -40 C, whose lock point in band 7 lay above the `vc_window` high threshold on the fits of commit 19279df (the note "vc_window: no 400 MHz lock inside the window at ff -40 C"), now locks in band 7 after 9.62 us. The 5 MHz reference, which keeps `lost` rising at tt and ff, and the 10 MHz reference end in calibration failure at every corner (the note "ref_monitor: a 5 MHz reference reads as lost"). These figures are from `bash benches/logic.sh` on commit 3605ae1 (`failures` 0, `cases` 16, `unknown_outputs` 0, outside CI). `start_bands` locks from every start band at both references and every corner, within 110 to 421 edges, and leaves every start band that is too slow at its minimum-delay preset: bands 4 to 7 at tt_25C_1v80, 2 to 7 at ss_125C_1v71 and 3 to 7 at ss_m40C_1v71 at 80 MHz, and bands 6 and 7 at ss_125C_1v71 and 7 at ss_m40C_1v71 at 40 MHz (the note "logic: a band too slow at its shortest, preset again for ever").

The cold start from the default band, in the model's lock time (`cold_lock_us` of the model bench is the larger of the two) and the logic bench's `cold_800` and `cold_400`, on the committed fits:

| corner | 400 MHz, us | band | 800 MHz, us | band |
|---|---|---|---|---|
| tt_25C_1v80 | 3.54 | 3 | 1.46 | 3 |
| ss_125C_1v71 | 3.47 | 3 | 3.72 | 1 |
| ss_m40C_1v71 | 3.19 | 3 | 2.47 | 1 |
| ff_m40C_1v89 | 6.02 | 6 | 1.71 | 3 |

The sequencer of commit 8c8ed90, which walked one band at a time from band 0, took 12.09, 9.87, 7.84 and 19.54 us at 400 MHz and 4.03, 2.75, 2.81 and 5.20 us at 800 MHz in the same order, in the same model runs around that commit's logic (design runs on the committed fits). Most of the time is the 64-cycle preset that every band move needs, so the number of moves sets it, and the slowest case, ff -40 C at 400 MHz, goes through bands 3, 6 and 7. The disturbance cases' figures (bad cycles of each excursion, lock times after a loss, the end of each search above the range) are printed as notes of the passing checks.
