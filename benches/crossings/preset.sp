loop filter: level of the low preset in band 7, the largest capacitors, with the share open
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
vp pre 0 {vdd}
x1 vdd 0 vs vctrl 0 vdd pre 0 vdd vdd vdd loop_filter

.control
* The operating point is the level that the preset settles to. Its time constant is 71 ns at
* most, against the 800 ns of the sequencer's preset.
op
let preset_low_v = v(vctrl)
let preset_low_vs = v(vs)
echo "preset_low_v = $&preset_low_v"
echo "preset_low_vs_v = $&preset_low_vs"
.endc
.end
