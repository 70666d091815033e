# loop_filter: preset levels that follow the control range

The preset levels came from taps at 0.2 and 0.4 of vdd on a poly divider. The low level, 0.342 to 0.378 V, lay below the line's control range at ff_125C_1v71 (range from 0.525 V), ss_125C_1v71_rclow (0.425 V) and ff_m40C_1v89_rchigh (0.475 V), and below the `vc_window` low threshold at every corner, so a preset to the minimum-delay end could leave the replica without its swing. The high level was 16 mV under the top at ss_m40C_1v71 and 341 mV under it at ff_125C_1v71.

The levels now come from the reference that sets the window thresholds (the note "vc_window: thresholds that follow both ends of the control range"), scaled for drive and powered only under preset through the PMOS that switched the divider, widened to 96 um so that it drops under 10 mV. A copy of a stage's low side at two fifths of a stage sets the floor current. A load-copy diode eight stack loads wide holds the low tap just above the low end, and another the high tap just under the top, each sunk by a copy of the mirrored floor current. The sinks are set so that the low level lies above the window's low threshold and the high level below its high threshold at every corner, so that a preset never sets `low` or `high` by itself. Small NMOS devices hold both taps at ground while the reference is off, as the divider did, to keep the preset switches' leakage low.

In the filter testbench (band 7, share open, from the wrong end) the low level is 0.408 to 0.622 V, 58 to 151 mV above the low end of the range and 24 to 93 mV above the window's low threshold, and the high level is 0.640 to 0.927 V, 52 to 125 mV under the top and 27 to 73 mV under the window's high threshold, over the sign-off corners and crossings. Band 7 comes within 10 mV in 93 to 302 ns, against 120 to 238 ns with the divider, inside the sequencer's 800 ns hold at 80 MHz. It is slower than before at the hot corners (302 against 238 ns at ss_125C_1v71) and faster at the cold ones. The reference draws about 0.6 mA at tt while the preset is held, against about 0.19 mA for the divider, and nothing otherwise. With preset off, the leakage into `vs` and `vctrl` at 0.4 and 1.2 V is within 0.05 nA of the divider filter's in the same testbench at every corner.

Runs: `tools/sim CORNER benches/blocks/loop_filter_tb.sp` at the four sign-off corners and four crossings, on ddb3717 and, for the divider, on 8c8ed90.
