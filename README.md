# yanvel

Yanvel is a multiplying delay-locked clock generator on SKY130 (sky130A, 1.8 V devices). It takes a 40 to 80 MHz reference and gives ten times that frequency, 400 to 800 MHz, into a 0.3 pF clock tree, at 1.8 V ±5% from -40 to 125 C. Because it is a delay-locked loop, the line's noise is reset by every reference edge and does not accumulate.

A launcher starts a 50% clock into a ten-stage differential line on each reference edge and clears it when the ninth phase rises. A phase-frequency detector compares the input stage's next rising output (`a`) with the falling edge of the tenth phase (`b`), so in lock `20 d + r = T`, with `d` one stage delay and `r` the launcher's reset path. An edge combiner sets the output on both edges of the even phases and clears it on both edges of the odd phases, which gives ten output periods a reference period. The loop filter is sampled: the pump only charges a sampling capacitor `Cs`, and once a reference cycle, after both detector outputs have reset, a non-overlapping share pulse connects `Cs` to the main capacitor `Cp`. In lock the net pump charge is zero, so the line never sees the pump pulse.

```
 ref_in ─► ref_buf ─ref─┬─► launcher ─x,xb─► in stage ─► ph1 … ph10 ─► dummy stage
        ref_monitor ◄───┤      ▲ ret            (delay_cell ×12, band_load ×2 each)
                        │      └── conv(ph9)    conv(ph1…ph10) ─► edge_det ×10 ─► pulse_comb ─► clk_buf ─► clk_out
                        ├─► share_gen
                        └─► harmonic flop ◄── conv(ph5)
        conv(in stage) ─a─► pfd ◄─b─ conv(ph10)
                             │ up, dn
                             ▼
      charge_pump (band-weighted legs) + ugb ─vs─► loop_filter (Cs ─share─ Cp) ─vctrl─► replica_bias ─vbp,vbn─► line
      vc_window (vctrl against the range)      lock_window (a, b, up, dn)
```

## Results

Every figure below comes from the CI run of this release (`bash .ci/run` on a clean clone, which runs `signoff run signoff/yanvel.toml`; its last line was SIGNOFF FAIL only because `output_seam` was not yet on the open list, which it now is), on the schematic: transistor netlists of the kit with junction areas and estimated wire loads, at the corner of each column. No figure here comes from a model or an extracted layout, because neither exists yet. The rows that are still open are listed, with their reasons, in `signoff/pending`.

| row (bench) | figure | limit | tt 25 C 1.80 V | ss 125 C 1.71 V | ss -40 C 1.71 V | ff -40 C 1.89 V |
|---|---|---|---|---|---|---|
| range_low (line) | lowest fout, MHz | at most 400 | 190.0 | 133.7 | 123.0 | 305.9 |
| range_high (line) | highest fout, MHz | at least 800 | 2252 | 1462 | 1816 | 3340 |
| band_overlap (line) | least overlap of adjacent bands, % | at least 10 | 59.9 | 48.7 | 63.9 | 63.2 |
| reset_path (line) | r at the bands' fast ends, ps | at most 300 | 26.5 | -0.8 | 78.2 | 54.3 |
| fast_band_margin (line) | d of the fastest band, ps | at most 390 at ss | 220.8 | 346.8 | 271.5 | 147.0 |
| harmonic_clear, harmonic_set (line) | flag at half and 0.75 of a period | 0 and 1 | 0, 1 | 0, 1 | 0, 1 | 0, 1 |
| static_phase (pfdcp) | static phase error, ps | at most 80 | 26.7 | 43.4 | 32.5 | 19.4 |
| lock_tt, lock_corners (loop) | detector error over the last 16 cycles, ps | at most 80 | 9.2 | 8.0 | 16.4 | 13.1 |
| lock_hold (loop) | change of that error over the 16 cycles, ps | at most 10 | 0.8 | 2.7 | 5.7 | 0.6 |
| ripple (loop) | within-cycle delay modulation from vbp and vbn, ps | at most 5 at ss | 33.2 | 19.7 | 65.9 | 35.3 |
| output_seam (loop) | seam gap less the mean stage gap, ps | at most 80 | 99.6 | 99.8 | 147.0 | 105.6 |
| launch_gap (loop, stretch) | launch gap less the mean stage gap, ps | at most 150 | 92.7 | 204.9 | 330.9 | 20.6 |
| power (loop) | supply power at 800 MHz into 0.3 pF, mW | at most 12 at tt | 5.75 | 4.66 | 4.85 | 7.64 |

The control range of vctrl is 0.425 to 0.900 V at tt and at ss 125 C, 0.300 to 0.700 V at ss -40 C and 0.450 to 0.925 V at ff (`benches/control_range.txt`). The loop runs at 800 MHz from the preset band of `benches/loop_presets.txt` (band 2 at tt, 1 at both ss corners, 4 at ff). Random jitter, lock time, loop bandwidth, the model's agreement with the transistors, stage spacing under mismatch, the logic and its flow are not built yet.

Plots, made by `doc/plots/plot.py` from the same run: the line's band ends at tt (`doc/plots/tuning_tt_25C_1v80.png`) and the lock transient at tt (`doc/plots/lock_tt_25C_1v80.png`).

## Use

Run the typical-corner loop (about half an hour on one core):

    make
    signoff sim signoff/yanvel.toml loop --corner tt_25C_1v80

Run the tests, which are what CI runs (the unit tests of the measurement code, then the whole sign-off at every corner):

    make test && signoff run signoff/yanvel.toml

The project needs the sign-off command `signoff`, ngspice 45, the SKY130 kit under `$PDK_ROOT`, g++ and make. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in `signoff/pending`, which CI prints.

## Layout of the project

| folder | contents |
|---|---|
| `circuits/` | one leaf block a file, hand-written SPICE; `delay_line.spice` and `yanvel.spice` are the levels above |
| `benches/` | the sign-off benches (`line.sh`, `pfdcp.sh`, `loop.sh`) and their shared `lib.sh`; `blocks/` holds the block design benches |
| `meas/` | the C++ measurement program `yanvel-meas` and its unit tests |
| `char/` | the scripts that make the gm/ID and delay tables in `doc/tables/` |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | the design review, measurement definitions, block notes and plots |
| `tools/` | `header` and `sim`, for design runs of a block bench at one corner |
