# Loop bench: seven trims on a floating bit

The closed run of the loop bench failed its operating point in two CI runs after the edge trims came in. In the CI run of bf05547 gmin stepping failed on a singular matrix and, at ss_125C_1v71, the alternation between the analog and the event-driven solution never settled. With gmin stepping left out (bb04a53), source stepping failed as well and, at ss_m40C_1v71, the transient form of the operating point had not ended after 60 minutes, which failed that CI run on the sign-off time-out. At every corner the log's first warning was `singular matrix: check node {vdd}`.

`{vdd}` was a node of its own. The closed and held decks tie the twenty trims' 120 bits to the rails on the IP's instance line, `vdd` for a set bit, and that line names 140 nodes. A deck of 160 resistors (outside CI, ngspice-45) showed the rule: ngspice reads a node at the hundredth place or later of an instance line that bears the name of a `.param`, here the supply `vdd`, as a node named `{vdd}`. Nothing drives that node. In these decks it held bit 5 of the falling-edge trims of phases 4 to 10. The operating point with a shunt to every node (`rshunt=1e12`, outside CI) put those bits at 0 V and their capacitor plates at 1.71 V, so those seven trims ran at code 0 in place of 32, and those falling edges came about 32 steps early. Every loop figure of the CI runs of bf05547 and bb04a53 (lock error, seam, ripple, power at tt_25C_1v80 and ss_125C_1v71) came from a line with those seven edges early. The line, spacing, model and pfdcp benches set the trims with a source on each bit and were not touched.

The fix:

- `trim_rails` ties a set bit to the node `trim_hi`, which the deck drives from its own source at the supply, in place of `vdd`. With it the closed deck's operating point converged in dynamic gmin stepping at all four corners (3 ns decks, outside CI), and the closed run is back on its former options, `klu noopiter xtrtol=7`.
- Every deck that a bench runs through `spice` is first read for a `.param` name at the hundredth node place or later of an instance line, and the bench stops if it finds one (`check_deck_nodes` in `benches/lib.sh`).

With the fix the loop bench at tt_25C_1v80 (design run of `signoff sim` on 3cd7a8c, the full closed run on the schematic) gave `lock_error_ps` 13.57 (11.20 with the seven early edges, CI run of bf05547), `lock_drift_ps` 0.03 (0.36), `ripple_pp_ps` 1.35 (4.57), `seam_error_ps` 13.59 (11.91), `launch_gap_ps` 122.14 (122.10), `power_mw` 6.634 (6.611) and `model_error_pct` 3.41 (3.63). The rise of the ripple at tt from 2.07 ps before the trims to 4.57 ps, which had not been traced, is gone with the fix. The closed run took 23.7 minutes at 1.415 CPU s a simulated ns, with the machine otherwise idle but for two spacing samples at its start.

Two simulator changes were tried for the run's time on the fixed deck at ss_m40C_1v71, 60 ns of the closed run outside CI. Device bypass (`bypass=1`) moved the line's edges by up to 3.5 ps against a run at `reltol=1e-4`, where the default settings stayed within 0.6 ps, and with `reltol=3e-4` beside it by up to 2.1 ps; it was not taken. The trims without their bit drivers, the capacitor plates set straight from the rails, cut 40 ns of the run by 21% (56.7 against 44.7 CPU s, the two runs side by side), but in a block testbench of the cell at ss_125C_1v71 (`vbn` 0.795 V, 100 ps input edges) the largest bit then added 192.0 ps against 154.7 ps with its driver (24% more) and the next 86.7 against 78.0 ps (11%), while with the drivers every bit is within 4% of its binary weight. The drivers set the plates' resistance, with which the bits were sized, and the registers' flops would drive the plates in their place, so the drivers stay.
