# Preset settling in the upper bands

The preset divider of the first filter, twenty segments of `res_xhigh_po_0p35` (about 130 kohm, 21 kohm at a tap) with 1 um preset switches, relaxed 4.5 pF in about 100 ns. With the band plates `Cs + Cp` reaches 19 pF in band 7, which would take about 0.45 us, and the sequencer holds the preset for 64 reference cycles, 800 ns at 80 MHz.

A first fix with `res_high_po_0p69` segments (about 20 kohm) gave 105 ns in band 7 at tt_25C_1v80, eight time constants in the hold. The divider was then made of `res_high_po_1p41` segments (about 10 kohm, 2.4 kohm at the high tap), switched on by a pmos at its top only under preset so that it draws no current otherwise, and the switches on `vctrl` were widened to 16 um at 0.5 um length. The fit's preset deck then gave 10.8 ns in band 0 and 52.8 ns in band 7 at tt_25C_1v80, and 12.8 and 64.2 ns at ss_m40C_1v71, at preset levels of 0.357 and 0.713 V at tt. The switches keep their 0.5 um length, so their leakage stays small when the divider is off and its taps sit at ground. The filter's design bench (`tools/sim ss_125C_1v71 benches/blocks/loop_filter_tb.sp`) gives -1.98 nA at 0.4 V and 2.75 nA at 1.2 V into `vs` and `vctrl` with the share closed and preset off, clamps included, against -2.50 and 2.16 nA for the first filter in the same deck, and brings band 7 within 10 mV of the preset levels in 234 and 241 ns, against 772 and 807 ns for the first filter's 4.5 pF. The model reads the band's time constant from the fit (`preset_settle`) instead of a fixed 100 ns.
