# Control logic

The control logic is synthesisable SystemVerilog in `rtl/`, one module a file, with `yanvel_ctrl` as the top. Every flop is clocked by the rising edge of the buffered reference `ref` and has an asynchronous reset, so the outputs are known in reset with the reference stopped. The logic starts the loop at minimum delay, searches the bands on the `vc_window` flags, guards against harmonic lock, declares lock and loss of lock from the `lock_window` flags, and holds the register block. There are no delays and no initial blocks, so the same sources serve Verilator, Icarus and Yosys.

| module | contents |
|---|---|
| `yanvel_ctrl` | top, output gating by the hold |
| `yanvel_sync` | two-flop synchroniser for the analog flags |
| `yanvel_hold` | reset and lost-reference hold, released through two flops |
| `yanvel_sequencer` | start-up sequencer, band search, harmonic protection, cycle count |
| `yanvel_lock_detect` | lock and loss-of-lock counters |
| `yanvel_regs` | register block |

## Ports

| port | direction | width | description |
|---|---|---|---|
| `clk` | in | 1 | buffered reference `ref` |
| `rst_n` | in | 1 | asynchronous reset, active low |
| `early` | in | 1 | `dn` outlasted the window after `b` in `lock_window`, so the line is short and the detector asks for more delay |
| `late` | in | 1 | `up` outlasted the window after `a` in `lock_window`, so the line is long and the detector asks for less delay |
| `low` | in | 1 | `vctrl` below 0.25 `vdd` in `vc_window`, near the minimum-delay end |
| `high` | in | 1 | `vctrl` above the gate of a diode-connected copy of the line's load in `vc_window`, which follows the top of the control range (0.66 to 0.87 V over the corners), near the maximum-delay end |
| `harmonic` | in | 1 | `ph5` high at the reference edge in the launcher, the line longer than about two thirds of a period |
| `lost` | in | 1 | no reference edge for 60 to 150 ns in `ref_monitor`, acts asynchronously |
| `reg_we` | in | 1 | register write on the rising `clk` edge |
| `reg_re` | in | 1 | read strobe, clears the sticky status bits when the status is read |
| `reg_addr` | in | 3 | register address |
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

The loop filter decodes its two preset inputs as below, so `presethi` acts only together with `preset`. The logic raises `presethi` only while `preset` is high.

| `preset` | `presethi` | `vctrl` and `vs` |
|---|---|---|
| 0 | either | not preset |
| 1 | 0 | 0.2 `vdd`, minimum delay |
| 1 | 1 | 0.4 `vdd`, maximum delay |

## Registers

| address | name | access | reset | bits |
|---|---|---|---|---|
| 0 | `ctrl` | RW | 0x01 | 0 `run`, 1 `force`, 2 `manual` |
| 1 | `start_band` | RW | 0x00 | 2:0 band at which calibration starts |
| 2 | `band_override` | RW | 0x00 | 2:0 band while `force` is set, taken through a preset (section "Band moves") |
| 3 | `lock_count` | RW | 0x20 | 7:0 clean cycles before lock is declared, 0 acts as 1 |
| 4 | `status` | RO | 0x00 | 0 lock, 1 loss of lock since read, 2 harmonic seen, 3 calibration failed, 4 reference lost since read, 7:5 band in use |
| 5 | `count_lo` | RO | 0x00 | 7:0 of the cycle count |
| 6 | `count_hi` | RO | 0x00 | 15:8 of the cycle count |
| 7 | none | RO | 0x00 | reads 0 |

Unused bits read 0 and writes to read-only addresses are ignored. Status bits 1, 2 and 4 are sticky and are cleared by a rising `clk` edge with `reg_re` high and `reg_addr` at 4. An event in the same cycle as the clear wins. While `lost` is high, status bits 1 and 4 read 1 without a clock.

The cycle count is the number of reference edges from the edge that starts a calibration to the edge that declares lock. It saturates at 0xffff and stays frozen in lock. It restarts at every new calibration (from `HOLD`, after loss of lock, after the reference returns, on leaving manual mode out of lock) and on entering manual mode out of lock. Band moves and harmonic restarts within one calibration do not restart it.

## Sequencer

The sequencer runs the states below in order. Every output is registered from the next state, so it changes on a clock edge without glitches.

| state | `en` | `launch_rst` | `pfd_rst` | `preset` | `presethi` | `pump_en` | length |
|---|---|---|---|---|---|---|---|
| `HOLD` | 0 | 1 | 1 | 1 | 0 | 0 | reset state, left when `run` is set |
| `PRESET` | 1 | 1 | 1 | 1 | end | 0 | 64 cycles, counted again at every band move |
| `LAUNCH` | 1 | 0 | 1 | 1 | end | 0 | 2 cycles |
| `ARM` | 1 | 0 | 1 | 0 | 0 | 1 | 1 cycle |
| `TRACK` | 1 | 0 | 0 | 0 | 0 | 1 | until a restart, flags ignored for the first 8 cycles |
| `FAIL` | 1 | 0 | 1 | 1 | 0 | 0 | until reset, `run` cleared or `manual` set |
| `MANUAL` | 1 | 0 | 0 | 0 | 0 | 1 | while `manual` is set |

The release order is therefore launcher first, then filter preset and pump together, then the detector. A restart (band move, harmonic, loss of lock, reference return, leaving manual out of lock) enters `PRESET` on the edge that decides it and runs the same sequence, with `presethi` set only for a move to the maximum-delay end. A band move out of `TRACK` changes the band on the next edge (below). The timeline from reset, with edge 1 the first rising `clk` edge after `rst_n` rises, is:

| edge | event |
|---|---|
| 1, 2 | reset released through two flops, outputs as in reset |
| 3 | `en` rises, `PRESET` at the minimum-delay end, count starts |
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
| search up or down, harmonic at the minimum-delay end | the edge after the one that decides the move |
| harmonic elsewhere, loss of lock, reference return | no move, the search restarts in the band in use |
| `force` set or `band_override` written in `ARM` or `TRACK`, in lock or not | the edge after the restart that it causes |
| the same in `HOLD`, `PRESET`, `LAUNCH` or `FAIL` | the next edge, with the preset time started again in `PRESET` and `LAUNCH` |
| the same in manual mode, or with `manual` set in the same write | as above, and manual mode starts on the edge after the move |

A new forced band written in lock is taken as a new calibration. Lock falls (status bit 1 is set), the count restarts and the loop relocks in the forced band after the whole preset. Clearing `force` keeps the band in use, and the search goes on from it.

Manual mode has no preset and is entered at once, also on the edge after a move in `HOLD`. Its band moves land under a preset and never on a locked loop, but the filter is not given the preset time to settle at the new plates, and the loop starts from where the short preset left `vctrl`. To start manual mode at a new band from a settled filter, `force` and `band_override` are written first and `manual` is set once `launch_rst` has fallen.

## Band search and harmonic protection

In `TRACK`, before lock and after the 8 ignored cycles, the synchronised flags are examined in the order of the table, and the first that applies acts on that edge.

| condition | action |
|---|---|
| `harmonic` and `low` | one band faster and preset to the minimum-delay end, or calibration failure in band 0 |
| `harmonic` without `low` | preset to the minimum-delay end in the same band |
| `high` and not `late` | one band slower and preset to the minimum-delay end, or calibration failure in band 7 |
| `low` and not `early` | one band faster and preset to the maximum-delay end, or calibration failure in band 0 |
| otherwise | count clean cycles towards lock |

`high` while the detector asks for more delay (`early`) is the basic band move. The move is also taken with a quiet detector, because a loop that settles past a window threshold has no room left for drift, and the band must change before lock is declared there. `high` while the detector asks for less delay (`late`) is the normal state just after a preset to the maximum-delay end and is left alone, and `low` with `early` likewise after a preset to the minimum-delay end. After a calibration failure the sequencer parks in `FAIL` with the band at the end reached and raises `cal_fail`, which stays set until the next calibration starts. A lost reference does not leave `FAIL`.

In lock the window flags are not examined, and `harmonic` presets and restarts the search in the band in use. With `force` set the band follows `band_override` through a preset, the window flags cause no band move and no failure, and `harmonic` presets and restarts in the forced band.

## Lock

A clean cycle is one with neither `early` nor `late`. Lock is declared on the edge of the `lock_count`-th consecutive clean cycle, so any bad cycle before lock starts the run again. In lock, 4 consecutive cycles with `early` or `late` clear lock, set status bit 1 and restart the search from the band in use at the minimum-delay end. Fewer than 4 bad cycles are tolerated, and a clean cycle ends the run. Any other fall of lock (a harmonic, `run` cleared, `lost`) also sets status bit 1.

In manual mode the pump is on, there is no preset, the detector and launcher run and the sequencer is held, but lock detection stays live and loss of lock is recorded without a restart. Clearing `manual` in lock continues in `TRACK` with lock kept. Clearing it out of lock restarts calibration from the band in use. A new forced band in manual mode leaves it for one preset edge, as in the section "Band moves".

## Lost reference

`lost` sets the hold flops asynchronously, and they are released by two `clk` edges after `lost` falls. While the hold is set, `preset` is forced high, `presethi` and `pump_en` low, and `pfd_rst` and `launch_rst` high, all without a clock. `lost` also clears the lock flop asynchronously and makes status bits 1 and 4 read 1. When the reference returns, `ref_monitor` drops `lost` just after the first returning edge, so the hold covers the first three edges and the preset counts from the third. The sequencer then calibrates again from the band in use (not from `start_band`), and status bits 1 and 4 stay set until read. Reset uses the same hold flops, so the reset release is also synchronised by two flops. A separate two-flop chain that is cleared only by reset tells the two causes apart.

A reference slower than the monitor allows raises `lost` between its edges, and the restarts would never let the search end. The sequencer therefore counts the reference edges that find `lost` raised since the previous edge, and the 8th such edge without a lock in between is a calibration failure. A stop and return counts one or two, so up to four stops are tolerated before a lock. Such a reference present from reset never releases the hold, so with `run` set the count also runs in `HOLD`, and the failure is raised from there. The count is cleared by a lock, by `run` low, in manual mode and when the hold is released in `HOLD`.

Each flop has one asynchronous control, because the synthesis front end does not accept a flop with both an asynchronous set and reset. The sticky status bits are therefore ordinary flops set on the edges of the hold, with `lost` added in the read path.

## Synchronised flags

`early`, `late`, `low`, `high` and `harmonic` each pass a two-flop synchroniser, so the sequencer acts on edge n on the level sampled at edge n-2. `lost` is not synchronised, since the reference that would clock a synchroniser has stopped. `rst_n` is asserted asynchronously and released through the hold flops. The register inputs are synchronous to `clk`.

## Verification

`make logic-test` runs the checks below, and `make test` includes it. The directed testbench `tests/logic/yanvel_ctrl_tb.sv` drives the flags by hand at 80 MHz and checks start-up order and edge counts, lock after the count, loss after 4 cycles, band moves on `high` and on `low` in both detector directions, the window flags with a quiet detector and in lock, calibration failure at both ends, a search from band 0 to failure, harmonic at the minimum-delay end, elsewhere and in the fastest band, `lost` with the clock stopped and its return, `lost` in every cycle during the search and from reset, force and manual modes, a forced band changed in lock, in the launch and in manual mode, a `start_band` written late in the first preset, the loop bench's start with `force` and `manual` written in the hold, the registers and the count's saturation. Every clock edge of every case also counts the band moves without `preset` before and after the edge, and the last check requires none. The reset test `tests/logic/yanvel_ctrl_reset_tb.sv`, run by `benches/logic_reset.sh`, asserts and releases reset with the clock never toggling, with `lost` low and with `lost` high, and counts the unknown bits of every output and of `reg_rdata` at every address.

The results below are from `make logic-test` on commit 2b51ed0.

| check | command | result |
|---|---|---|
| lint | `verilator --lint-only -Wall --top-module yanvel_ctrl rtl/*.sv` | clean, no waivers |
| synthesis | `yosys -p "read_slang rtl/*.sv; synth -top yanvel_ctrl"` | 95 flops, no latches |
| directed testbench | `make logic-directed` | 18 cases, 142 passed, 0 failed |
| reset test | `bash benches/logic_reset.sh` | `unknown_outputs = 0` |

## Logic bench

The logic bench (`benches/logic.sh`, sign-off bench `logic`) closes the Verilated logic around the event-driven model at the committed fit of every corner (`model/fits/`) and runs nine cases at each: cold start at 800 and at 400 MHz, a change from 40 to 80 MHz with a harmonic in a slow band, a reference out of reach (5 and 10 MHz must end in calibration failure, 35 and 85 MHz must lock), a stopped reference and its return, a temperature and supply drift after lock that moves `vctrl` toward a window edge, a forced band from reset, a new forced band written 1 us after lock (`force_change`), and a step of the reference from 80 to 72 MHz 1 us after lock, which the detector flags until lock is lost (`lock_loss`). It prints every check, `failures`, `cases` and the reset test's `unknown_outputs`. A failing check stays in the bench and is listed in `signoff/pending`.

The closed loop records every change of the band output with the logic's `preset` just before and just after its edge, and the edges that `preset` stays asserted after it. Each case has one check on its runs (`search_up_in_preset`, `search_down_in_preset`, `search_in_preset`, `restart_in_preset`, `moves_in_preset` or `override_in_preset`), which fails on any move without `preset` on both sides of its edge and on any move that `preset` does not outlast by 64 cycles. The cold starts must also make at least one move up, the frequency change one down, the reach runs one up, and the two forced cases the move to the forced band, so that the check cannot pass on a case that never moved the band.

On the committed fits, 1 check fails: `reach/locks_at_35mhz` at ff -40 C. A 35 MHz reference needs `vctrl` of about 0.88 V in band 7 there, above the `vc_window` high threshold of 0.866 V, which follows the top of the control range 60 mV under it (`doc/notes/vc_window-ff-400mhz.md`). The 5 MHz reference, which keeps `lost` rising at tt and ff, and the 10 MHz reference end in calibration failure at every corner (`doc/notes/ref_monitor-slow-reference.md`). Every check of the band moves passes at every corner, with up to 19 moves a case and none outside the preset. These figures are from the logic bench of the CI run of 5fc0a6e (`failures` 1, `cases` 9, `unknown_outputs` 0), on the committed fits with the band-scaled filter. A design run of `signoff sim` of the bench on commit 2b51ed0, on the fits before the band plates, gave the same three figures. Before the high threshold followed the range, nothing locked at ff -40 C at 400 MHz either, and `cold_400` and `frequency_change` failed there too.
