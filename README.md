# yanvel

Yanvel is a multiplying delay-locked clock generator on SKY130 (sky130A, 1.8 V devices). It takes a 40 to 80 MHz reference and gives ten times that frequency, 400 to 800 MHz, into a 0.3 pF clock tree, at 1.8 V ±5% from -40 to 125 C. Because it is a delay-locked loop, the line's noise is reset by every reference edge and does not accumulate.

A launcher starts a 50% clock into a ten-stage differential line on each reference edge and clears it when the ninth phase rises. A launch whose reference edge finds the fifth phase still high waits for it to fall, so a line too slow for the reference keeps running at its own pace and is never left with a low pulse too short to pass it (the note "Line frozen by a short launch low pulse"). A phase-frequency detector compares the input stage's next rising output (`a`) with the falling edge of the tenth phase (`b`), so in lock `20 d + r = T`, with `d` one stage delay and `r` the launcher's reset path. An edge combiner sets the output on both edges of the even phases and clears it on both edges of the odd phases, which gives ten output periods a reference period. The loop filter is sampled: the pump only charges a sampling capacitor `Cs`, and once a reference cycle, after both detector outputs have reset, a non-overlapping share pulse connects `Cs` to the main capacitor `Cp`. In lock the net pump charge is zero, so the line never sees the pump pulse. Every phase converter output drives one tap buffer and one edge trim and nothing else, so the detector, the launcher's reset and the harmonic flop load no phase more than another. Each of the twenty edges that set or clear the output passes a 6-bit trim before its edge detector, whose code is set at test to bring its gap to the mean and held in the register block (`doc/logic.md`, Edge trims). The control logic (`rtl/`, clocked by the reference) starts the loop at minimum delay, searches the bands on the window flags, guards against harmonic lock, declares lock and holds the registers (`doc/logic.md`).

```
 ref_in ─► ref_buf ─ref─┬─► launcher ─x,xb─► in stage ─► ph1 … ph10 ─► dummy stage
        ref_monitor ◄───┤      ▲ ret            (delay_cell ×12, band_load ×2 each)
                        │      └── conv(ph9)    conv(ph1…ph10) ─► edge_trim ×20 (trim_bias) ─► edge_det ×10 ─► pulse_comb ─► clk_buf ─► clk_out
                        ├─► share_gen
                        └─► harmonic flop ◄── conv(ph5)
        conv(in stage) ─a─► pfd ◄─b─ conv(ph10)
                             │ up, dn
                             ▼
      charge_pump + ugb ─vs─► loop_filter (Cs ─share─ Cp, band plates) ─vctrl─► replica_bias ─vbp,vbn─► line
      vc_window (vctrl against the range)      lock_window (a, b, up, dn)

      yanvel_ctrl (rtl/) ◄─ early, late, low, high, harmonic, lost
                         ─► band, en, pump_en, preset, presethi, pfd_rst, launch_rst, lock, trim_rise, trim_fall, registers
```

## Results

The figures below come from a run of `bash .ci/run` on a clean clone of commit 8364abf (started 2026-12-25 at 04:46 UTC, with `CI=true` and an empty HOME, on the 8-core machine, 99.4 minutes). It runs `signoff run signoff/yanvel_stage.toml` and then `signoff run signoff/yanvel.toml` at the four corners of each column, and it ended in SIGNOFF OPEN, with only the rows of `signoff/pending` failing. Its circuits and benches are this release's. The line's leaf cells `delay_cell` and `band_load` are drawn (`doc/layout.md`). Every bench that holds the line simulates their capacitance-only extraction, while every other block is its schematic (the kit's transistor netlists with junction areas), and the levels above the leaf cells keep their estimated wire loads. The source column says whether a figure comes from the extracted line, from the model fitted at the same corner from block benches on the extracted line, or from the logic. The loop ran its two-run form at every corner (below): the lock rows come from the settling run with a behavioural line fitted in the same bench run, and the ripple, seam, launch gap, power and model rows from the ten cycles on transistors. Its closed runs take a largest step of 14 ps in the settling run and 10 ps in the ten cycles (the note "Loop bench: hold error scattering from cycle to cycle at ss -40 C"). The loop's ripple and power are judged only at the corners that the row names, and the other corners' cells give the bench's printed figure. The schematic's figures before the drawing are in the note "The line on its extracted cells". The rows that are still open are listed with their reasons in `signoff/pending`, and the minutes of every bench are in `doc/ci_minutes.md`.

| row (bench) | figure | limit | source | tt 25 C 1.80 V | ss 125 C 1.71 V | ss -40 C 1.71 V | ff -40 C 1.89 V |
|---|---|---|---|---|---|---|---|
| range_low (line) | lowest fout, MHz | at most 400 | extracted line | 193.3 | 136.0 | 125.0 | 310.1 |
| range_high (line) | highest fout, MHz | at least 800 | extracted line | 1990 | 1331 | 1637 | 2882 |
| band_overlap (line) | least overlap of adjacent bands, % | at least 10 | extracted line | 68.1 | 57.5 | 70.5 | 71.6 |
| reset_path (line) | r at the bands' fast ends, ps | at most 300 | extracted line | 161.1 | 96.6 | 252.0 | 147.6 |
| fast_band_margin (line) | d of the fastest band, ps | at most 390 at ss | extracted line | 243.2 | 370.9 | 292.9 | 166.1 |
| static_phase (pfdcp) | static phase error, band 0 and band 7 over the control range, ps | at most 80 | schematic, extracted stages as bias load | 29.9 | 46.2 | 49.3 | 36.3 |
| lock_tt, lock_corners (loop) | detector error over the 16 hold cycles, ps | at most 80 | extracted line (settling run: its behavioural fit) | 15.9 (settling run) | 13.3 (settling run) | 19.4 (settling run) | 15.1 (settling run) |
| lock_hold (loop) | change of that error over the hold, ps | at most 10 | extracted line (settling run: its behavioural fit) | 1.4 (settling run) | 0.6 (settling run) | 2.4 (settling run) | 2.0 (settling run) |
| lock_flag (loop) | logic's lock output at the end of the hold | 1 | extracted line and logic (settling run: its behavioural fit) | 1 (settling run) | 1 (settling run) | 1 (settling run) | 1 (settling run) |
| ripple (loop) | line delay modulation from control ripple, edge-timed, ps | at most 5 at ss | extracted line | 0.94 (ten cycles) | 1.38 (ten cycles) | 0.70 (ten cycles) | 0.75 (ten cycles) |
| (loop, bound) | bias_ripple_bound_ps, the whole-line gain times the bias peak-to-peak | printed | extracted line | 4.9 | 2.8 | 8.3 | 8.4 |
| output_seam (loop) | seam gap less the mean stage gap, ps | at most 80 | extracted line | 23.5 (ten cycles) | 14.6 (ten cycles) | 31.0 (ten cycles) | 20.5 (ten cycles) |
| launch_gap (loop, stretch) | launch gap less the mean stage gap, ps | at most 150 | extracted line | 138.8 (ten cycles) | 322.0 (ten cycles) | 375.9 (ten cycles) | 5.1 (ten cycles) |
| power (loop) | supply power at 800 MHz into 0.3 pF, mW | at most 12 at tt | extracted line | 7.16 (ten cycles) | 5.81 (ten cycles) | 5.98 (ten cycles) | 9.32 (ten cycles) |
| model_agreement (loop) | model against transistors on a 200 ps reference step, % | at most 20 | model and extracted line | 3.4 (ten cycles) | 2.8 (ten cycles) | 5.0 (ten cycles) | 3.6 (ten cycles) |
| (loop) | closed run's pace in this run, CPU s a simulated ns | printed | extracted line | settling run 2.09, ten cycles 3.06 | settling run 2.05, ten cycles 2.92 | settling run 2.04, ten cycles 3.18 | settling run 2.23, ten cycles 3.38 |
| (loop) | beta of the preset band at the lock point, and settling cycles | printed | model of the extracted line | 0.099, 45 | 0.086, 52 | 0.138, 32 | 0.097, 45 |
| lock_time_400 (model) | lock from the preset band at 400 MHz, us | at most 20 | model of the extracted line | 3.49 | 3.47 | 3.12 | 3.64 |
| lock_time_800 (model) | lock from the preset band at 800 MHz, us | at most 20 | model of the extracted line | 1.60 | 1.37 | 1.47 | 1.71 |
| cold_start (model, stretch) | reset to lock, worst of 400 and 800 MHz, us | at most 20 | model of the extracted line | 3.54 | 3.47 | 3.19 | 6.02 |
| loop_bandwidth (model) | bandwidth over reference, worst band and range end | at most 0.05 | model of the extracted line | 0.023 | 0.018 | 0.033 | 0.026 |
| (model) | beta over the bands and both range ends | printed | model of the extracted line | 0.088 to 0.133 | 0.062 to 0.106 | 0.118 to 0.188 | 0.086 to 0.150 |
| fit_change (model) | fresh fit against the committed fit, % | at most 2 | extracted line fits | 0.00 | 0.00 | 0.00 | 0.00 |
| random_jitter (jitter) | estimate, 10 kHz to 40 MHz at 800 MHz, every source, ps rms | at most 10 | model estimate, extracted line | 3.37 | 3.11 | 3.53 | 2.97 |
| (jitter) | of which the line | printed | model estimate, extracted line | 2.82 | 2.70 | 2.85 | 2.22 |
| (jitter) | of which the bias | printed | model estimate, extracted line | 1.33 | 0.83 | 1.74 | 1.41 |
| (jitter) | of which the edge trims | printed | model estimate, extracted line | 1.18 | 1.10 | 0.98 | 1.30 |
| (jitter) | of which the phase converters | printed | model estimate, extracted line | 0.27 | 0.48 | 0.22 | 0.21 |
| (jitter) | of which the pulse combiner | printed | model estimate, extracted line | 0.16 | 0.22 | 0.18 | 0.14 |
| spacing (spacing) | largest stage deviation over 20 mismatch samples with the codes found at 25 C and 1.80 V, ps | at most 25 at ss 125 C | extracted line |  | 7.4 to 18.7 |  |  |
| (spacing) | the same before the trim, at the test condition, ps | printed | extracted line |  | 33.4 to 74.4 |  |  |
| (spacing) | band of the search at test, and at the corner from the test band | printed | extracted line |  | 1; 1 |  |  |
| (spacing) | largest trim code offset from mid-code, of 31 up and 32 down, and codes clipped | printed | extracted line |  | 7 to 19, clipped 0 |  |  |
| (spacing) | trim step from the probe trims at the test condition, ps a code | printed | extracted line |  | 4.31 to 5.84 |  |  |
| logic_bench (logic) | failed checks | 0 | logic and model | 0 | | | |
| logic_cases (logic) | cases | at least 6 | logic and model | 16 | | | |
| logic_reset (logic) | unknown outputs after reset | 0 | logic and model | 0 | | | |

Three checks of a band too slow for the reference ran in the same run. The launch bench (`line_running`) had 0 of 16 cases stopped at every corner, with at least 2, 1, 1 and 3 rises of `ph9` over the last three cycles at tt, ss 125 C, ss -40 C and ff -40 C (extracted line). The slow-band bench at tt (`slow_band_start`) left band 6 for band 2 on edge 83. The logic-bench case `start_bands` locked from every start band at 40 and 80 MHz at every corner's fit (model; 16 cases, 0 failures). `harmonic_set` read 1 and `harmonic_clear` 0 at every corner. Before this run, `lock_hold` read 12.1 ps at ss -40 C in the run of d08e98a, against the 10 ps that it allows (9.3 in the run of 3f8c849 and 9.6 in that of 9129329). That run took the full closed form at a largest step of 20 ps, and the detector error scattered by up to 12 ps from one hold cycle to the next. The scatter was numerical, from the few steps that each cycle took across the fast edges (the note above). At 14 ps the same corner's settling run reads 2.4 ps.

The drawn cells have a configuration of their own, `signoff/yanvel_stage.toml`, which passed (SIGNOFF PASS) in the same run: DRC with no violation in the kit's KLayout deck and Magic's full rules, LVS matching every device and port, and the planted layout fault (the input pair's gate contacts left out of `delay_cell`) caught by LVS.

| row or figure (bench) | figure | limit | source | tt 25 C 1.80 V | ss 125 C 1.71 V | ss -40 C 1.71 V | ff -40 C 1.89 V |
|---|---|---|---|---|---|---|---|
| stage_fast (stage) | one drawn stage between drawn stages, fastest band, minimum-delay end, ps | at most 610 | extracted cells | 165.8 | 237.3 | 205.7 | 113.5 |
| (stage) | the same stage in band 7, ps | printed | extracted cells | 877.3 | 1257.0 | 1184.0 | 562.7 |
| delay_cell.area_um2 | 3.84 by 14.46 um | printed | layout | 55.5 | | | |
| band_load.area_um2 | 17.70 by 11.20 um | printed | layout | 198.2 | | | |
| delay_cell.wiring_fF, band_load.wiring_fF | extracted wiring capacitance | printed | layout | 6.16, 19.11 | | | |

The `crossings` bench runs once, at the crossings of the corners that it sets itself (slow and cold at 1.89 V, fast and hot at 1.71 V, passives against transistors), and each figure is the worst over the crossings named (`doc/crossings.md`).

| row | figure | limit | crossings | value |
|---|---|---|---|---|
| crossing_outpath | `clk_out` rise into 0.3 pF, ps | at most 100 | ss 125 C 1.71 V, low passives | 64.2 |
| crossing_pfdcp | static phase error at both range ends, ps | -80 to 80 | ss 125 C 1.71 V, low passives | -45.2 |
| crossing_pfd_reset | longest detector reset pulse, ps | at most 200 | ss 125 C 1.71 V, low passives | 188.3 |
| crossing_ref_buf | reference buffer delay with 2 ns edges, ps | at most 150 | all four | 164.5, open |
| crossing_pulse_width | longest edge detector pulse, ps | at most 250 | all four | 224.2 |
| crossing_preset_low | low preset above the range's low end, mV | at least 0 | all four | 57.8 |
| crossing_vc_window | `low` threshold above the range's low end, mV | at least 0 | all four | 25.6 |
| crossing_replica_startup | replica start-up, ns | at most 23 | all four | 9.22 |

Stage spacing is trimmed. The phase converter's input pair (4 by 0.3 um) and pull-ups (0.84 by 0.3 um) have four times their former areas for offset, the band loads' base plate gave up 6 fF to make room for their gate, and a gate load on the first phase stage with about 10 ps of RC on the launcher's outputs brings the first stage's gap in line (the note "First stage error and reset path after the converter sizing"). A 6-bit trim after each converter output that reaches an edge detector moves each of the twenty edges that set or clear the output, after the tap buffers' branch, so `r`, `a`, `b` and the harmonic flop see none of its delay. Each trim discharges a node loaded by its six code capacitors with a current from one shared block, `trim_bias`, that copies the tail current and divides it by the band loads' ratio, and a clamp from a copy of the stage's load ends the timed swing at a fixed fraction of the stage swing, so the step follows the band and the control voltage (the note "Trim step against the stage delay over bands, range and corners"). Its step over the stage delay still spreads -21 to +17% about its mean over the bands, the range ends and three corners, against the 5% aimed at (`trim_step_tracking` in `signoff/pending`), while every code's step lies within half a step of the mean and the step at the 800 MHz point is 5.1 to 6.6 ps.

The codes are found at test. On every mismatch sample the spacing bench walks the logic's own search at 25 C and 1.80 V from the reset band, measures the twenty edges at mid-code in the band that the search ends in, computes the codes from them and the step of two probe trims, and then applies those codes at ss 125 C 1.71 V in the band that the search ends in there, starting from the test band as the register `start_band` holds it after test. Each condition takes three runs (the search and two runs at the lock point), and every run of a sample reads the same netlist once and changes the condition in its control block, which keeps the sample's draws (the note "Edge trim codes across bands and conditions"). On the schematic, codes carried from test band 1 to band 0 kept 13.6 to 34.6 ps over the twenty samples, three of them over 25 ps, so the test band is written to `start_band` with the codes and the part stays in it wherever its lock point lies between the window thresholds (`doc/logic.md`, Edge trims); at 800 MHz every sample's search ends in band 1 at both conditions. These are cases of `make spacing-sweep`, outside CI, run over the twenty samples on the schematic with its estimated wire loads on 31f25b1 and edd0cad, and not yet run on the extracted line (the note "Edge trim codes across bands and conditions"): codes found at the corner itself leave 4.2 to 14.8 ps, and at a 40 MHz reference (400 MHz, band 3 at both conditions, a stage of 1250 ps) the codes found at test leave 19.3 to 63.8 ps on 19 samples, the specification setting the row at 800 MHz only. The codes lie within 19 of mid-code at both references, none clipped. Sample 8 fails at 40 MHz, its first corner run holding phase converter 8 at an operating point outside the supplies on draws with a model parameter out of range (`spacing_sweep` in `signoff/pending`).

The loop filter's capacitors follow the band: one pump leg of 10 units (29 uA at mid-range at tt) charges `Cs` in every band, and binary plates on the band bits, weighted 0.67, 1.33 and 2.67 of the base like the band loads, scale `Cs` and `Cp` together from 3.35 pF in band 0 to 19.1 pF in band 7 at tt, so the share ratio is 0.113 in every band and `beta` stays within 0.042 to 0.1696 over the bands, both range ends and the four corners (the note "Loop gain held flat by band-switched filter plates"). The logic moves the band only while it holds the filter in preset, so a plate's charge never lands on a locked loop (`doc/logic.md`, Band moves). The control range of vctrl is 0.425 to 0.900 V at tt and at ss 125 C, 0.300 to 0.700 V at ss -40 C and 0.450 to 0.925 V at ff (`benches/control_range.txt`), and both `vc_window` thresholds and both preset levels of the filter follow its ends through a copy of a line stage's low side. The loop runs at 800 MHz from the preset band of `benches/loop_presets.txt` (band 2 at tt, 1 at both ss corners, 4 at ff). It settles from 100 ps to 1 ps by the committed fit's `beta`, 47, 55, 33 and 46 cycles at the four corners, with a largest time step of 20 ps in the runs that this paragraph describes (14 ps in the settling run and 10 ps in the ten cycles since 8364abf, so every corner now runs the two-run form). From the paces of `benches/loop_pace.txt`, measured on the closed runs in CI with every slot of the machine busy, the bench estimated full closed runs of 23.4, 24.2, 19.5 and 36.8 minutes, so it ran the full form at tt, ss 125 C and ss -40 C (closed runs of 20.8, 21.6 and 17.2 minutes at 1.22, 1.14 and 1.23 CPU s a simulated ns) and the specification's two-run form at ff -40 C, whose settling run with a behavioural line fitted in the same bench run gives the lock rows and whose ten cycles on transistors, started in lock, give the ripple, seam, launch gap, power and model rows (22.5 minutes for the bench, against 40.8 for the full form in the run of 4f28487). Random jitter is an estimate from the simulated device noise of every block of the loop and of the output path (`.noise` at the cycle's bias points), weighted by the impulse sensitivity from charge kicks and shaped by the sampled loop, in a bench of its own (`benches/jitter.sh`) that makes its own reduced fit, not a transient noise run. The logic bench closes the logic around the model at the committed fit of every corner, so its figures cover all four corners in one run. The parts not yet built (the drawn line, the OpenROAD flow of the logic, the supply bench, the datasheet) are on the open list.

The planted faults, each a patch that sign-off applies to a copy of the project, were all caught in the run of `.ci/run` on bebea89, whose fault stage took 6.9 minutes (9.2 in the run of 4f28487, 18.3 to 20.0 before the noise runs left the model bench): `pump_source_leg_length` (the pump's source leg given the sink leg's channel length) moved `static_phase` to 874.4 to 1277.2 ps over the four corners; `cal_fail_reset_missing` (`cal_fail` left out of the sequencer's reset branch) gave 12 unknown outputs in the logic's reset test; `filter_plate_missing` (one of the three base `Cp` plates left out) moved `fit_change` to 31.3 to 31.5% over the four corners, its copy running the whole model bench at every corner.

Plots, each with its generator beside it: the line's band ends at tt (`doc/plots/tuning_tt_25C_1v80.png`, extracted line, line bench, from the run of `.ci/run` on 54edce5) and the lock transient at tt, the 16 hold compares and the settling before them (`doc/plots/lock_tt_25C_1v80.png`, schematic, loop bench in its full form, from the run of `.ci/run` on 4f28487), both made by `doc/plots/plot.py`, phase noise by source at tt with every source of the loop and the output path (`doc/plots/phase_noise_tt_25C_1v80.png`, model estimate, from the jitter bench's fit of the extracted line at tt in the run of `.ci/run` on 54edce5, named in `doc/plots/phase_noise.py`), and the two drawn cells (`doc/plots/delay_cell_layout.png`, `doc/plots/band_load_layout.png`, made by `doc/plots/layout.py`). The tuning plot shows only the two ends of each band, which are what the line bench runs.

## Use

Run the typical-corner loop (34.4 minutes in the run of `.ci/run` on 54edce5, two-run form, beside the other benches):

    make && make layout
    signoff sim signoff/yanvel.toml loop --corner tt_25C_1v80

The line's two leaf cells are drawn with gdstk, which the layout scripts take from a virtual environment in `build/venv` (`.ci/run` makes it):

    python3 -m venv build/venv && build/venv/bin/pip install gdstk==1.0.3

Run the tests, which are what CI runs (the unit tests of the measurement code, the model and the logic with the drawn cells' GDS, then the drawn cells' sign-off and the whole sign-off at every corner):

    make test && signoff run signoff/yanvel_stage.toml && signoff run signoff/yanvel.toml

The project needs the sign-off command `signoff`, ngspice 45 with its d_cosim code model, the SKY130 kit under `$PDK_ROOT`, Verilator, Icarus Verilog, Yosys, g++ and make. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in `signoff/pending`, which CI prints.

## Layout of the project

| folder | contents |
|---|---|
| `circuits/` | one leaf block a file, hand-written SPICE; `delay_line.spice` and `yanvel.spice` are the levels above |
| `layout/` | the gdstk scripts of the drawn cells `delay_cell` and `band_load` (`doc/layout.md`); `make layout` writes their GDS into `build/gds/` and `make extracted` their netlists into `build/extracted/` |
| `benches/` | the sign-off benches (`line.sh`, `pfdcp.sh`, `model.sh` with `fit.sh`, `jitter.sh` with `fit.sh loop` and `noise.sh`, `loop.sh`, `spacing.sh`, `logic.sh`, and `stage.sh` for the drawn stage) and their shared `lib.sh`, and the spacing sweep `spacing_sweep.sh`; `blocks/` holds the block design benches, `cosim/` the logic's d_cosim wrapper |
| `rtl/` | the control logic, synthesisable SystemVerilog (`doc/logic.md`) |
| `model/` | the event-driven C++ loop model around the Verilated logic, its unit tests, and the committed fits of every corner in `model/fits/` (made by `make fits`) |
| `make/` | one Makefile fragment a part: logic tests, model, loop cases outside CI, crossings |
| `tests/` | the logic's testbenches, test inputs in `cases/`, and the planted faults in `faults/` |
| `meas/` | the C++ measurement program `yanvel-meas` and its unit tests |
| `char/` | the scripts that make the gm/ID and delay tables in `doc/tables/` |
| `signoff/` | the sign-off configurations (`yanvel.toml` for the loop, `yanvel_stage.toml` for the drawn cells), the locked limits and the open items |
| `doc/` | the design review, measurement definitions, the model, the loop bench, the logic, the crossings, bench minutes, block notes and plots |
| `tools/` | `header` and `sim`, for design runs of a block bench at one corner, `cells`, which gives runs outside sign-off the same cell netlist as its benches, and `slot`, through which every ngspice run takes one of as many slots as cores |
