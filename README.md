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

RESULTS_TABLE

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
