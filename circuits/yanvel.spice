* yanvel top level and its clock core
* levels above the leaf cells and delay_line; the benches include them after those

.subckt yanvel vdd vss ref_in en b0 b1 b2 pump_en pfd_rst launch_rst preset presethi
+ clk_out ref lost harmonic low high early late vctrl
+ tr1_5 tr1_4 tr1_3 tr1_2 tr1_1 tr1_0
+ tr2_5 tr2_4 tr2_3 tr2_2 tr2_1 tr2_0
+ tr3_5 tr3_4 tr3_3 tr3_2 tr3_1 tr3_0
+ tr4_5 tr4_4 tr4_3 tr4_2 tr4_1 tr4_0
+ tr5_5 tr5_4 tr5_3 tr5_2 tr5_1 tr5_0
+ tr6_5 tr6_4 tr6_3 tr6_2 tr6_1 tr6_0
+ tr7_5 tr7_4 tr7_3 tr7_2 tr7_1 tr7_0
+ tr8_5 tr8_4 tr8_3 tr8_2 tr8_1 tr8_0
+ tr9_5 tr9_4 tr9_3 tr9_2 tr9_1 tr9_0
+ tr10_5 tr10_4 tr10_3 tr10_2 tr10_1 tr10_0
+ tf1_5 tf1_4 tf1_3 tf1_2 tf1_1 tf1_0
+ tf2_5 tf2_4 tf2_3 tf2_2 tf2_1 tf2_0
+ tf3_5 tf3_4 tf3_3 tf3_2 tf3_1 tf3_0
+ tf4_5 tf4_4 tf4_3 tf4_2 tf4_1 tf4_0
+ tf5_5 tf5_4 tf5_3 tf5_2 tf5_1 tf5_0
+ tf6_5 tf6_4 tf6_3 tf6_2 tf6_1 tf6_0
+ tf7_5 tf7_4 tf7_3 tf7_2 tf7_1 tf7_0
+ tf8_5 tf8_4 tf8_3 tf8_2 tf8_1 tf8_0
+ tf9_5 tf9_4 tf9_3 tf9_2 tf9_1 tf9_0
+ tf10_5 tf10_4 tf10_3 tf10_2 tf10_1 tf10_0

* reference side
xrb vdd vss ref_in ref ref_buf
xrm vdd vss ref lost ref_monitor

* launcher, line, bias and edge detectors
xcore vdd vss ref en b0 b1 b2 launch_rst vctrl vbp vbn a b harmonic
+ s0 s1 s2 s3 s4 r0 r1 r2 r3 r4
+ tr1_5 tr1_4 tr1_3 tr1_2 tr1_1 tr1_0
+ tr2_5 tr2_4 tr2_3 tr2_2 tr2_1 tr2_0
+ tr3_5 tr3_4 tr3_3 tr3_2 tr3_1 tr3_0
+ tr4_5 tr4_4 tr4_3 tr4_2 tr4_1 tr4_0
+ tr5_5 tr5_4 tr5_3 tr5_2 tr5_1 tr5_0
+ tr6_5 tr6_4 tr6_3 tr6_2 tr6_1 tr6_0
+ tr7_5 tr7_4 tr7_3 tr7_2 tr7_1 tr7_0
+ tr8_5 tr8_4 tr8_3 tr8_2 tr8_1 tr8_0
+ tr9_5 tr9_4 tr9_3 tr9_2 tr9_1 tr9_0
+ tr10_5 tr10_4 tr10_3 tr10_2 tr10_1 tr10_0
+ tf1_5 tf1_4 tf1_3 tf1_2 tf1_1 tf1_0
+ tf2_5 tf2_4 tf2_3 tf2_2 tf2_1 tf2_0
+ tf3_5 tf3_4 tf3_3 tf3_2 tf3_1 tf3_0
+ tf4_5 tf4_4 tf4_3 tf4_2 tf4_1 tf4_0
+ tf5_5 tf5_4 tf5_3 tf5_2 tf5_1 tf5_0
+ tf6_5 tf6_4 tf6_3 tf6_2 tf6_1 tf6_0
+ tf7_5 tf7_4 tf7_3 tf7_2 tf7_1 tf7_0
+ tf8_5 tf8_4 tf8_3 tf8_2 tf8_1 tf8_0
+ tf9_5 tf9_4 tf9_3 tf9_2 tf9_1 tf9_0
+ tf10_5 tf10_4 tf10_3 tf10_2 tf10_1 tf10_0
+ clock_core

* edge combiner and clock buffer
xcomb vdd vss s0 s1 s2 s3 s4 r0 r1 r2 r3 r4 comb combb pulse_comb
xcbuf vdd vss comb clk_out clk_buf

* detector, pump and sampled filter
xpfd vdd vss a b pfd_rst up upb dn dnb pfd
xcp vdd vss pump_en up upb dn dnb vbn vs idle charge_pump
xugb vdd vss vs idle ugb
xshare vdd vss ref up dn share shareb share_gen
xlf vdd vss vs vctrl share shareb preset presethi b0 b1 b2 loop_filter

* monitors
xvw vdd vss ref vctrl low high vc_window
xlw vdd vss a b up dn early late lock_window

* wire loads: reference distribution, control
cwref ref vss 15f
cwvc vctrl vss 10f
.ends yanvel

* the launcher and line with everything that loads the line: the line bench drives this level
* with the detector and lock window on detector_a and detector_b, so it sees the same loads as in the loop
.subckt clock_core vdd vss ref en b0 b1 b2 launch_rst vctrl vbp vbn detector_a detector_b harmonic
+ s0 s1 s2 s3 s4 r0 r1 r2 r3 r4
+ tr1_5 tr1_4 tr1_3 tr1_2 tr1_1 tr1_0
+ tr2_5 tr2_4 tr2_3 tr2_2 tr2_1 tr2_0
+ tr3_5 tr3_4 tr3_3 tr3_2 tr3_1 tr3_0
+ tr4_5 tr4_4 tr4_3 tr4_2 tr4_1 tr4_0
+ tr5_5 tr5_4 tr5_3 tr5_2 tr5_1 tr5_0
+ tr6_5 tr6_4 tr6_3 tr6_2 tr6_1 tr6_0
+ tr7_5 tr7_4 tr7_3 tr7_2 tr7_1 tr7_0
+ tr8_5 tr8_4 tr8_3 tr8_2 tr8_1 tr8_0
+ tr9_5 tr9_4 tr9_3 tr9_2 tr9_1 tr9_0
+ tr10_5 tr10_4 tr10_3 tr10_2 tr10_1 tr10_0
+ tf1_5 tf1_4 tf1_3 tf1_2 tf1_1 tf1_0
+ tf2_5 tf2_4 tf2_3 tf2_2 tf2_1 tf2_0
+ tf3_5 tf3_4 tf3_3 tf3_2 tf3_1 tf3_0
+ tf4_5 tf4_4 tf4_3 tf4_2 tf4_1 tf4_0
+ tf5_5 tf5_4 tf5_3 tf5_2 tf5_1 tf5_0
+ tf6_5 tf6_4 tf6_3 tf6_2 tf6_1 tf6_0
+ tf7_5 tf7_4 tf7_3 tf7_2 tf7_1 tf7_0
+ tf8_5 tf8_4 tf8_3 tf8_2 tf8_1 tf8_0
+ tf9_5 tf9_4 tf9_3 tf9_2 tf9_1 tf9_0
+ tf10_5 tf10_4 tf10_3 tf10_2 tf10_1 tf10_0
xln vdd vss ref ret ph5 launch_rst x xb harmonic launcher
xrep vdd vss en vctrl vbp vbn replica_bias
xline vdd vss x xb vbp vbn b0 b1 b2 a ab
+ p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p1b p2b p3b p4b p5b p6b p7b p8b p9b p10b delay_line

* spacing trims, one for each edge that sets or clears the output
* They sit after the tap buffers' branch, so r, a, b and the harmonic flop see none of their
* delay. One bias block, on gate-only taps of vbn and vbp behind their own rc, gives every trim
* its band-scaled current and its clamp gate.
xtb vdd vss vbn vbp b0 b1 b2 vbt vclamp trim_bias
xtr1 vdd vss p1 q1 vbt vclamp tr1_5 tr1_4 tr1_3 tr1_2 tr1_1 tr1_0 edge_trim
xtr2 vdd vss p2 q2 vbt vclamp tr2_5 tr2_4 tr2_3 tr2_2 tr2_1 tr2_0 edge_trim
xtr3 vdd vss p3 q3 vbt vclamp tr3_5 tr3_4 tr3_3 tr3_2 tr3_1 tr3_0 edge_trim
xtr4 vdd vss p4 q4 vbt vclamp tr4_5 tr4_4 tr4_3 tr4_2 tr4_1 tr4_0 edge_trim
xtr5 vdd vss p5 q5 vbt vclamp tr5_5 tr5_4 tr5_3 tr5_2 tr5_1 tr5_0 edge_trim
xtr6 vdd vss p6 q6 vbt vclamp tr6_5 tr6_4 tr6_3 tr6_2 tr6_1 tr6_0 edge_trim
xtr7 vdd vss p7 q7 vbt vclamp tr7_5 tr7_4 tr7_3 tr7_2 tr7_1 tr7_0 edge_trim
xtr8 vdd vss p8 q8 vbt vclamp tr8_5 tr8_4 tr8_3 tr8_2 tr8_1 tr8_0 edge_trim
xtr9 vdd vss p9 q9 vbt vclamp tr9_5 tr9_4 tr9_3 tr9_2 tr9_1 tr9_0 edge_trim
xtr10 vdd vss p10 q10 vbt vclamp tr10_5 tr10_4 tr10_3 tr10_2 tr10_1 tr10_0 edge_trim
xtf1 vdd vss p1b q1b vbt vclamp tf1_5 tf1_4 tf1_3 tf1_2 tf1_1 tf1_0 edge_trim
xtf2 vdd vss p2b q2b vbt vclamp tf2_5 tf2_4 tf2_3 tf2_2 tf2_1 tf2_0 edge_trim
xtf3 vdd vss p3b q3b vbt vclamp tf3_5 tf3_4 tf3_3 tf3_2 tf3_1 tf3_0 edge_trim
xtf4 vdd vss p4b q4b vbt vclamp tf4_5 tf4_4 tf4_3 tf4_2 tf4_1 tf4_0 edge_trim
xtf5 vdd vss p5b q5b vbt vclamp tf5_5 tf5_4 tf5_3 tf5_2 tf5_1 tf5_0 edge_trim
xtf6 vdd vss p6b q6b vbt vclamp tf6_5 tf6_4 tf6_3 tf6_2 tf6_1 tf6_0 edge_trim
xtf7 vdd vss p7b q7b vbt vclamp tf7_5 tf7_4 tf7_3 tf7_2 tf7_1 tf7_0 edge_trim
xtf8 vdd vss p8b q8b vbt vclamp tf8_5 tf8_4 tf8_3 tf8_2 tf8_1 tf8_0 edge_trim
xtf9 vdd vss p9b q9b vbt vclamp tf9_5 tf9_4 tf9_3 tf9_2 tf9_1 tf9_0 edge_trim
xtf10 vdd vss p10b q10b vbt vclamp tf10_5 tf10_4 tf10_3 tf10_2 tf10_1 tf10_0 edge_trim

* the input stage's pair, held at mid-code, so a and ab see the same load and delay as the phases
xtra vdd vss a qa vbt vclamp vdd vss vss vss vss vss edge_trim
xtfa vdd vss ab qab vbt vclamp vdd vss vss vss vss vss edge_trim

* edge detectors: even phases set, odd phases reset
xe1 vdd vss q1 q1b r0 edge_det
xe2 vdd vss q2 q2b s0 edge_det
xe3 vdd vss q3 q3b r1 edge_det
xe4 vdd vss q4 q4b s1 edge_det
xe5 vdd vss q5 q5b r2 edge_det
xe6 vdd vss q6 q6b s2 edge_det
xe7 vdd vss q7 q7b r3 edge_det
xe8 vdd vss q8 q8b s3 edge_det
xe9 vdd vss q9 q9b r4 edge_det
xe10 vdd vss q10 q10b s4 edge_det

* the input stage's trims carry an unused edge detector, so a and b see equal loads
xe0 vdd vss qa qab e0 edge_det

* tap buffers
* Every converter output carries its edge detector and one tap buffer, and nothing else. The
* detector, the lock window, the launcher's reset and the harmonic flop hang on buffer outputs,
* so their gates no longer slow the ph10, ph9 and ph5 converters against the other phases.
xta vdd vss a detector_a tap_buffer
xtab vdd vss ab spare_ab tap_buffer
xtp10b vdd vss p10b detector_b tap_buffer
xtp10 vdd vss p10 spare_p10 tap_buffer
xtp9 vdd vss p9 ret tap_buffer
xtp9b vdd vss p9b spare_p9b tap_buffer
xtp5 vdd vss p5 ph5 tap_buffer
xtp5b vdd vss p5b spare_p5b tap_buffer
xtp1 vdd vss p1 spare_p1 tap_buffer
xtp1b vdd vss p1b spare_p1b tap_buffer
xtp2 vdd vss p2 spare_p2 tap_buffer
xtp2b vdd vss p2b spare_p2b tap_buffer
xtp3 vdd vss p3 spare_p3 tap_buffer
xtp3b vdd vss p3b spare_p3b tap_buffer
xtp4 vdd vss p4 spare_p4 tap_buffer
xtp4b vdd vss p4b spare_p4b tap_buffer
xtp6 vdd vss p6 spare_p6 tap_buffer
xtp6b vdd vss p6b spare_p6b tap_buffer
xtp7 vdd vss p7 spare_p7 tap_buffer
xtp7b vdd vss p7b spare_p7b tap_buffer
xtp8 vdd vss p8 spare_p8 tap_buffer
xtp8b vdd vss p8b spare_p8b tap_buffer

* wire from the buffers to the detector, the launcher and the harmonic flop
cwa detector_a vss 8f
cwb detector_b vss 8f
cwret ret vss 4f
cwph5 ph5 vss 4f

.ends clock_core

* two inverters; the first only ever drives the second, so every converter sees the same gate
* load whatever hangs on the output
.subckt tap_buffer vdd vss in out
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.15 ad=0.55 as=0.55 pd=4.38 ps=4.38 $ 25 ff at most: detector, lock window and wire
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=3.8 l=0.15 ad=1.1 as=1.1 pd=7.98 ps=7.98
cw_mid mid vss 1f
.ends tap_buffer
