* noise sources of the clock core at the bias points of its cycle
* benches/noise.sh puts the title, the corner, the cells, the values of vlock and the band codes
* and the edge trim's groups in front of this body; vbn is copied from the replica's operating
* point before any noise run

vdd vdd 0 {vdd}
vnoise_in noise_in 0 dc 0 ac 1

* band selects, as in the line
xsel0 vdd 0 b0 sel0 band_select
xsel1 vdd 0 b1 sel1 band_select
xsel2 vdd 0 b2 sel2 band_select

* replica bias on the line's tails at rest: vbn noise, and vbn for the other groups
* The input stage's filter and the pump's mirror gate, a few fF against the twelve tails, are
* left off.
vbias_vc bias_vc 0 {vlock}
xbias vdd 0 en bias_vc bias_vbp bias_vbn replica_bias
xbias_s0 vdd 0 0 vdd bias_s0p bias_s0n bias_vbp bias_vbn delay_cell
xbias_s1 vdd 0 bias_s0p bias_s0n bias_s1p bias_s1n bias_vbp bias_vbn delay_cell
xbias_s2 vdd 0 bias_s1p bias_s1n bias_s2p bias_s2n bias_vbp bias_vbn delay_cell
xbias_s3 vdd 0 bias_s2p bias_s2n bias_s3p bias_s3n bias_vbp bias_vbn delay_cell
xbias_s4 vdd 0 bias_s3p bias_s3n bias_s4p bias_s4n bias_vbp bias_vbn delay_cell
xbias_s5 vdd 0 bias_s4p bias_s4n bias_s5p bias_s5n bias_vbp bias_vbn delay_cell
xbias_s6 vdd 0 bias_s5p bias_s5n bias_s6p bias_s6n bias_vbp bias_vbn delay_cell
xbias_s7 vdd 0 bias_s6p bias_s6n bias_s7p bias_s7n bias_vbp bias_vbn delay_cell
xbias_s8 vdd 0 bias_s7p bias_s7n bias_s8p bias_s8n bias_vbp bias_vbn delay_cell
xbias_s9 vdd 0 bias_s8p bias_s8n bias_s9p bias_s9n bias_vbp bias_vbn delay_cell
xbias_s10 vdd 0 bias_s9p bias_s9n bias_s10p bias_s10n bias_vbp bias_vbn delay_cell
xbias_s11 vdd 0 bias_s10p bias_s10n bias_s11p bias_s11n bias_vbp bias_vbn delay_cell
ibias_probe 0 bias_vbn dc 0 ac 0

* bias of the stages below, from sources, so that only the stage's own devices are heard
vstage_vbp stage_vbp 0 {vlock}
vstage_vbn stage_vbn 0 0.6

* stage at its switching point: both inputs at the middle of the swing
vswitch_in switch_in 0 {(vdd + vlock) / 2}
xswitch vdd 0 switch_in switch_in switch_p switch_n stage_vbp stage_vbn delay_cell
xswitch_next vdd 0 switch_p switch_n switch_np switch_nn stage_vbp stage_vbn delay_cell
xswitch_bp vdd 0 switch_p sel0 sel1 sel2 band_load
xswitch_bn vdd 0 switch_n sel0 sel1 sel2 band_load
xswitch_conv vdd 0 switch_p switch_n switch_cp switch_cn phase_conv
cswitch_wp switch_p 0 4f
cswitch_wn switch_n 0 4f
iswitch_probe 0 switch_p dc 0 ac 0

* stage at rest: p side high and off, n side low and carrying the tail current
vrest_inp rest_inp 0 {vdd}
vrest_inn rest_inn 0 {vlock}
xrest vdd 0 rest_inp rest_inn rest_p rest_n stage_vbp stage_vbn delay_cell
xrest_next vdd 0 rest_p rest_n rest_np rest_nn stage_vbp stage_vbn delay_cell
xrest_bp vdd 0 rest_p sel0 sel1 sel2 band_load
xrest_bn vdd 0 rest_n sel0 sel1 sel2 band_load
xrest_conv vdd 0 rest_p rest_n rest_cp rest_cn phase_conv
crest_wp rest_p 0 4f
crest_wn rest_n 0 4f
irest_probe_p 0 rest_p dc 0 ac 0
irest_probe_n 0 rest_n dc 0 ac 0

* charge pump with both switches on, as in the detector's reset pulse, into vs held at vlock
* The held vs stands in for the sampling capacitor, and the current in its source is read as a
* voltage across one ohm.
vpump_vbn pump_vbn 0 0.6
vpump_up pump_up 0 {vdd}
vpump_upb pump_upb 0 0
vpump_dn pump_dn 0 {vdd}
vpump_dnb pump_dnb 0 0
vpump_vs pump_vs 0 {vlock}
hpump_sense pump_sense 0 vpump_vs 1
xpump vdd 0 en pump_up pump_upb pump_dn pump_dnb pump_vbn pump_vs pump_idle charge_pump
xpump_ugb vdd 0 pump_vs pump_idle ugb

* loop filter capacitances, read from the current of a small signal on each node
vfilter_vs filter_vs 0 dc {vlock} ac 0
vfilter_vc filter_vc 0 dc {vlock} ac 0
xfilter vdd 0 filter_vs filter_vc 0 vdd 0 0 b0 b1 b2 loop_filter

* reference buffer at its crossing: input and inner node held at mid-rail
vrefbuf_in refbuf_in 0 {vdd / 2}
xrefbuf vdd 0 refbuf_in refbuf_out ref_buf
crefbuf_out refbuf_out 0 30f
vrefbuf_trip xrefbuf.trip 0 {vdd / 2}
hrefbuf_sense refbuf_sense 0 vrefbuf_trip 1

* launcher while it sets x: the set pulse is held on and x at mid-rail
vset_ref set_ref 0 {vdd}
xset vdd 0 set_ref 0 0 0 set_x set_xb set_harmonic launcher
xset_stage vdd 0 set_x set_xb set_sp set_sn stage_vbp stage_vbn delay_cell
vset_pulse xset.setb 0 0
vset_x set_x 0 {vdd / 2}
hset_sense set_sense 0 vset_x 1

* launcher while it clears x: ret high and the reset pulse held on, x at mid-rail
vclear_ret clear_ret 0 {vdd}
xclear vdd 0 0 clear_ret 0 0 clear_x clear_xb clear_harmonic launcher
xclear_stage vdd 0 clear_x clear_xb clear_sp clear_sn stage_vbp stage_vbn delay_cell
vclear_pulse xclear.resetok 0 {vdd}
vclear_x clear_x 0 {vdd / 2}
hclear_sense clear_sense 0 vclear_x 1

* phase converter at its switch: both inputs at the line's crossing level, da held at mid-rail
vconv_in conv_in 0 {(vdd + vlock) / 2}
xconv vdd 0 conv_in conv_in conv_out conv_outb phase_conv
vconv_da xconv.da 0 {vdd / 2}
hconv_sense conv_sense 0 vconv_da 1

* edge detector as its input rises: x still high and pa held at mid-rail
vdet_in det_in 0 {vdd}
xdet vdd 0 det_in 0 det_pulse edge_det
vdet_x xdet.x 0 {vdd}
vdet_pa xdet.pa 0 {vdd / 2}
hdet_sense det_sense 0 vdet_pa 1

* pulse combiner while a set and while a reset pulse is on, x held at mid-rail
vcomb_on comb_on 0 {vdd}
xcomb_set vdd 0 comb_on 0 0 0 0 0 0 0 0 0 comb_set_out comb_set_outb pulse_comb
vcomb_set xcomb_set.x 0 {vdd / 2}
hcomb_set_sense comb_set_sense 0 vcomb_set 1
xcomb_reset vdd 0 0 0 0 0 0 comb_on 0 0 0 0 comb_reset_out comb_reset_outb pulse_comb
vcomb_reset xcomb_reset.x 0 {vdd / 2}
hcomb_reset_sense comb_reset_sense 0 vcomb_reset 1

* clock buffer's first stage at its switch, the buffer driving the tree
vbuf_in buf_in 0 {vdd / 2}
xbuf vdd 0 buf_in buf_out clk_buf
cwbuf_tree buf_out 0 0.3p
vbuf_a1 xbuf.a1 0 {vdd / 2}
hbuf_sense buf_sense 0 vbuf_a1 1

.control
set wr_singlescale
set wr_vecnames
op
let value = v(bias_vbn)
set vbn_lock = "$&value"
let value = v(vdd)
set supply = "$&value"
alter vstage_vbn dc = $vbn_lock
alter vpump_vbn dc = $vbn_lock
let value = v(trim_vbnt)
set trim_vbt = "$&value"
let value = v(trim_vclampt)
set trim_vclamp = "$&value"
alter vtrim_vbt dc = $trim_vbt
alter vtrim_vclamp dc = $trim_vclamp

* pump up and down currents, each switch on alone
alter vpump_dn dc = 0
alter vpump_dnb dc = $supply
op
let value = i(vpump_vs)
set pump_up = "$&value"
alter vpump_dn dc = $supply
alter vpump_dnb dc = 0
alter vpump_up dc = 0
alter vpump_upb dc = $supply
op
let value = i(vpump_vs)
set pump_dn = "$&value"
alter vpump_up dc = $supply
alter vpump_upb dc = 0
op
echo "noise_vbn_v = $vbn_lock"
echo "noise_pump_up_a = $pump_up"
echo "noise_pump_dn_a = $pump_dn"
let value = v(switch_p)
echo "noise_switch_v = $&value"
let value = v(rest_p)
echo "noise_rest_high_v = $&value"
let value = v(rest_n)
echo "noise_rest_low_v = $&value"

* voltage noise spectra, one node at a time
noise v(switch_p) vnoise_in dec 4 1k 1g
setplot previous
wrdata noise_switch.txt onoise_spectrum
noise v(rest_p) vnoise_in dec 4 1k 1g
setplot previous
wrdata noise_rest_high.txt onoise_spectrum
noise v(rest_n) vnoise_in dec 4 1k 1g
setplot previous
wrdata noise_rest_low.txt onoise_spectrum
noise v(bias_vbn) vnoise_in dec 4 1k 1g
setplot previous
wrdata noise_vbn.txt onoise_spectrum
noise v(pump_sense) vnoise_in dec 4 1k 1g
setplot previous
wrdata noise_pump.txt onoise_spectrum
noise v(refbuf_sense) vnoise_in dec 4 1k 1g
setplot previous
wrdata noise_refbuf.txt onoise_spectrum
noise v(set_sense) vnoise_in dec 4 1k 1g
setplot previous
wrdata noise_set.txt onoise_spectrum
noise v(clear_sense) vnoise_in dec 4 1k 1g
setplot previous
wrdata noise_clear.txt onoise_spectrum

* output path: current into each held node, and the trims' shared vbn behind its rc
noise v(conv_sense) vnoise_in dec 4 1k 1g
setplot previous
wrdata noise_conv.txt onoise_spectrum
noise v(trim_sense) vnoise_in dec 4 1k 1g
setplot previous
wrdata noise_trim.txt onoise_spectrum
noise v(det_sense) vnoise_in dec 4 1k 1g
setplot previous
wrdata noise_det.txt onoise_spectrum
noise v(comb_set_sense) vnoise_in dec 4 1k 1g
setplot previous
wrdata noise_comb_set.txt onoise_spectrum
noise v(comb_reset_sense) vnoise_in dec 4 1k 1g
setplot previous
wrdata noise_comb_reset.txt onoise_spectrum
noise v(buf_sense) vnoise_in dec 4 1k 1g
setplot previous
wrdata noise_buf.txt onoise_spectrum
noise v(trim_vbnt) vnoise_in dec 4 1k 1g
setplot previous
wrdata noise_trim_bias.txt onoise_spectrum

* node impedances, one probe at a time, on the same grid and on to 10 GHz for the node capacitance
alter vnoise_in acmag = 0
alter iswitch_probe acmag = 1
ac dec 4 1k 10g
let impedance = mag(v(switch_p))
wrdata impedance_switch.txt impedance
alter iswitch_probe acmag = 0
alter irest_probe_p acmag = 1
ac dec 4 1k 10g
let impedance = mag(v(rest_p))
wrdata impedance_rest_high.txt impedance
alter irest_probe_p acmag = 0
alter irest_probe_n acmag = 1
ac dec 4 1k 10g
let impedance = mag(v(rest_n))
wrdata impedance_rest_low.txt impedance
alter irest_probe_n acmag = 0
alter ibias_probe acmag = 1
ac dec 4 1k 10g
let impedance = mag(v(bias_vbn))
wrdata impedance_vbn.txt impedance
alter ibias_probe acmag = 0

* filter capacitances at 1 MHz
alter vfilter_vs acmag = 1
ac lin 1 1meg 1meg
let value = mag(i(vfilter_vs)) / (2 * pi * 1e6)
echo "noise_cap_s_f = $&value"
alter vfilter_vs acmag = 0
alter vfilter_vc acmag = 1
ac lin 1 1meg 1meg
let value = mag(i(vfilter_vc)) / (2 * pi * 1e6)
echo "noise_cap_p_f = $&value"
.endc
.end
