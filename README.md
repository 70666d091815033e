# yanvel

Yanvel is a multiplying delay-locked clock generator on SKY130 (sky130A, 1.8 V devices). It takes a 40 to 80 MHz reference and gives ten times that frequency, 400 to 800 MHz, into a 0.3 pF clock tree, at 1.8 V ±5% from -40 to 125 C. Because it is a delay-locked loop, the line's noise is reset by every reference edge and does not accumulate.

A launcher starts a 50% clock into a ten-stage differential line on each reference edge and clears it when the ninth phase rises. A phase-frequency detector compares the input stage's next rising output (`a`) with the falling edge of the tenth phase (`b`), so in lock `20 d + r = T`, with `d` one stage delay and `r` the launcher's reset path. An edge combiner sets the output on both edges of the even phases and clears it on both edges of the odd phases, which gives ten output periods a reference period. The loop filter is sampled: the pump only charges a sampling capacitor `Cs`, and once a reference cycle, after both detector outputs have reset, a non-overlapping share pulse connects `Cs` to the main capacitor `Cp`. In lock the net pump charge is zero, so the line never sees the pump pulse. Every phase converter output drives its edge detector and one tap buffer and nothing else, so the detector, the launcher's reset and the harmonic flop load no phase more than another. The control logic (`rtl/`, clocked by the reference) starts the loop at minimum delay, searches the bands on the window flags, guards against harmonic lock, declares lock and holds the registers (`doc/logic.md`).

```
 ref_in ─► ref_buf ─ref─┬─► launcher ─x,xb─► in stage ─► ph1 … ph10 ─► dummy stage
        ref_monitor ◄───┤      ▲ ret            (delay_cell ×12, band_load ×2 each)
                        │      └── conv(ph9)    conv(ph1…ph10) ─► edge_det ×10 ─► pulse_comb ─► clk_buf ─► clk_out
                        ├─► share_gen
                        └─► harmonic flop ◄── conv(ph5)
        conv(in stage) ─a─► pfd ◄─b─ conv(ph10)
                             │ up, dn
                             ▼
      charge_pump + ugb ─vs─► loop_filter (Cs ─share─ Cp, band plates) ─vctrl─► replica_bias ─vbp,vbn─► line
      vc_window (vctrl against the range)      lock_window (a, b, up, dn)

      yanvel_ctrl (rtl/) ◄─ early, late, low, high, harmonic, lost
                         ─► band, en, pump_en, preset, presethi, pfd_rst, launch_rst, lock, registers
```

## Results

Every figure below comes from one CI run of this release, `bash .ci/run` on a clean clone of commit f0c1cf7 (started 2026-12-21 at 18:52 UTC, 52 minutes; every figure equal to that of the CI run of 6150645, which had the same decks), which runs `signoff run signoff/yanvel.toml` at the four corners of each column and ended in SIGNOFF OPEN, with all three planted faults caught. The source column says whether a figure comes from the schematic (the kit's transistor netlists with junction areas and estimated wire loads), from the model fitted at the same corner from block benches on the schematic, or from the logic. No figure comes from an extracted layout, because none exists yet. The rows that are still open are listed with their reasons in `signoff/pending`, and the minutes of every bench are in `doc/ci_minutes.md`.

| row (bench) | figure | limit | source | tt 25 C 1.80 V | ss 125 C 1.71 V | ss -40 C 1.71 V | ff -40 C 1.89 V |
|---|---|---|---|---|---|---|---|
| range_low (line) | lowest fout, MHz | at most 400 | schematic | 190.0 | 133.6 | 123.0 | 306.0 |
| range_high (line) | highest fout, MHz | at least 800 | schematic | 2241 | 1454 | 1803 | 3332 |
| band_overlap (line) | least overlap of adjacent bands, % | at least 10 | schematic | 59.9 | 48.6 | 63.7 | 63.1 |
| reset_path (line) | r at the bands' fast ends, ps | at most 300 | schematic | 151.0 | 172.4 | 212.6 | 127.3 |
| fast_band_margin (line) | d of the fastest band, ps | at most 390 at ss | schematic | 217.5 | 343.3 | 267.7 | 143.9 |
| static_phase (pfdcp) | static phase error, ps | at most 80 | schematic | 26.7 | 43.3 | 32.6 | 18.8 |
| lock_tt, lock_corners (loop) | detector error over the 16 hold cycles, ps | at most 80 | schematic | 11.1 | 14.5 | 15.2 | 17.1 |
| lock_hold (loop) | change of that error over the hold, ps | at most 10 | schematic | 2.7 | 5.3 | 7.0 | 8.6 |
| lock_flag (loop) | logic's lock output at the end of the hold | 1 | schematic and logic | 1 | 1 | 1 | 1 |
| ripple (loop) | line delay modulation from control ripple, edge-timed, ps | at most 5 at ss | schematic | 3.82 | 0.87 | 1.77 | 2.43 |
| (loop, bound) | bias_ripple_bound_ps, the whole-line gain times the bias peak-to-peak | printed | schematic | 7.0 | 3.7 | 9.1 | 10.2 |
| output_seam (loop) | seam gap less the mean stage gap, ps | at most 80 | schematic | 21.0 | 24.5 | 49.4 | 22.2 |
| launch_gap (loop, stretch) | launch gap less the mean stage gap, ps | at most 150 | schematic | 139.7 | 267.5 | 385.4 | 50.7 |
| power (loop) | supply power at 800 MHz into 0.3 pF, mW | at most 12 at tt | schematic | 6.19 | 5.01 | 5.18 | 8.19 |
| model_agreement (loop) | model against transistors on a 200 ps reference step, % | at most 20 | model and schematic | 4.7 | 3.5 | 7.9 | 8.0 |
| (loop) | beta of the preset band at the lock point | printed | model | 0.238 | 0.155 | 0.245 | 0.337 |
| lock_time_400 (model) | lock from the preset band at 400 MHz, us | at most 20 | model | 2.84 | 2.94 | 2.82 | 3.02 |
| lock_time_800 (model) | lock from the preset band at 800 MHz, us | at most 20 | model | 1.46 | 1.50 | 1.45 | 1.45 |
| cold_start (model, stretch) | reset to lock, worst of 400 and 800 MHz, us | at most 20 | model | 11.19 | 8.87 | 7.42 | 18.24 |
| loop_bandwidth (model) | bandwidth over reference, worst band and range end | at most 0.05 | model | 0.103 | 0.084 | 0.214 | 0.108 |
| random_jitter (model) | estimate, 10 kHz to 40 MHz at 800 MHz, ps rms | at most 10 | model estimate | 3.46 | 3.67 | 4.04 | 3.13 |
| fit_change (model) | fresh fit against the committed fit, % | at most 2 | schematic fits | 0.09 | 0.00 | 0.03 | 0.04 |
| spacing (spacing) | largest stage deviation over 20 mismatch samples, ps | at most 25 at ss 125 C | schematic |  | 52.1 to 104.5 |  |  |
| logic_bench (logic) | failed checks | 0 | logic and model | 1 | | | |
| logic_cases (logic) | cases | at least 6 | logic and model | 7 | | | |
| logic_reset (logic) | unknown outputs after reset | 0 | logic and model | 0 | | | |

The control range of vctrl is 0.425 to 0.900 V at tt and at ss 125 C, 0.300 to 0.700 V at ss -40 C and 0.450 to 0.925 V at ff (`benches/control_range.txt`), and the `vc_window` high threshold follows its top (0.79, 0.74, 0.65 and 0.87 V in the committed fits of `model/fits`). The loop runs at 800 MHz from the preset band of `benches/loop_presets.txt` (band 2 at tt, 1 at both ss corners, 4 at ff), and its method is in `doc/loop.md`, with one run of the whole transistor loop at 400 MHz at tt (`make loop-400`, outside CI). A change of one time point in its 14th digit, which the stop halfway through the hold makes, moved the later compares in lock by up to 1.3 ps at tt, 5.0 ps at ss -40 C and 5.6 ps at ff -40 C, and not at all at ss 125 C (against the CI run of c2aef0b), so `lock_drift_ps` carries a few picoseconds of numerical spread at the cold corners: 1.6, 5.3, 5.6 and 6.1 ps there, 2.7, 5.3, 7.0 and 8.6 ps here (the note "Closed-run time step"). Random jitter is an estimate from the simulated device noise of each block (`.noise` at the cycle's bias points) weighted by the line's impulse sensitivity from charge kicks and shaped by the sampled loop, not a transient noise run. The logic bench closes the logic around the model at the committed fit of every corner, so its figures cover all four corners in one run. The numerical floor of the ripple figure (1.06 ps with the held run's three cycles of places, 1.19 ps over eight cycles) and its square-wave check (1.0% off) are recorded in `doc/loop.md`. The parts not yet built (the drawn line, the OpenROAD flow of the logic, the supply bench) are on the open list.

The planted faults, each a patch that sign-off applies to a copy of the project, were all caught in the same run: `pump_source_leg_length` (the pump's base source leg given the sink legs' channel length) moved `static_phase` to 497, 521, 674 and 409 ps at the four corners; `cal_fail_reset_missing` (`cal_fail` left out of the sequencer's reset branch) gave 12 unknown outputs in the logic's reset test; `filter_plate_missing` (one of the four `Cp` plates left out) moved `fit_change` to 24.8% at every corner, its model bench simulating again only the decks that reach the loop filter.

Plots, each with its generator beside it: the line's band ends at tt (`doc/plots/tuning_tt_25C_1v80.png`, schematic, line bench) and the lock transient at tt, the 16 hold compares and the settling before them (`doc/plots/lock_tt_25C_1v80.png`, schematic, loop bench), both made by `doc/plots/plot.py` from the CI run of f0c1cf7 at tt_25C_1v80, and phase noise by source at tt (`doc/plots/phase_noise_tt_25C_1v80.png`, model, from a design run of the fit at tt named in `doc/plots/phase_noise.py`). The tuning plot shows only the two ends of each band, which are what the line bench runs.

## Use

Run the typical-corner loop (about half an hour on one core):

    make
    signoff sim signoff/yanvel.toml loop --corner tt_25C_1v80

Run the tests, which are what CI runs (the unit tests of the measurement code, the model and the logic, then the whole sign-off at every corner):

    make test && signoff run signoff/yanvel.toml

The project needs the sign-off command `signoff`, ngspice 45 with its d_cosim code model, the SKY130 kit under `$PDK_ROOT`, Verilator, Icarus Verilog, Yosys, g++ and make. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in `signoff/pending`, which CI prints.

## Layout of the project

| folder | contents |
|---|---|
| `circuits/` | one leaf block a file, hand-written SPICE; `delay_line.spice` and `yanvel.spice` are the levels above |
| `benches/` | the sign-off benches (`line.sh`, `pfdcp.sh`, `model.sh` with `fit.sh` and `noise.sh`, `loop.sh`, `spacing.sh`, `logic.sh`) and their shared `lib.sh`; `blocks/` holds the block design benches, `cosim/` the logic's d_cosim wrapper |
| `rtl/` | the control logic, synthesisable SystemVerilog (`doc/logic.md`) |
| `model/` | the event-driven C++ loop model around the Verilated logic, its unit tests, and the committed fits of every corner in `model/fits/` (made by `make fits`) |
| `make/` | one Makefile fragment a part: logic tests, model, loop cases outside CI, crossings |
| `tests/` | the logic's testbenches, test inputs in `cases/`, and the planted faults in `faults/` |
| `meas/` | the C++ measurement program `yanvel-meas` and its unit tests |
| `char/` | the scripts that make the gm/ID and delay tables in `doc/tables/` |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | the design review, measurement definitions, the model, the loop bench, the logic, the crossings, bench minutes, block notes and plots |
| `tools/` | `header` and `sim`, for design runs of a block bench at one corner |
