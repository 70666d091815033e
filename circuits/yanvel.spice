* yanvel top level and its clock core
* levels above the leaf cells and delay_line; the benches include them after those

.subckt yanvel vdd vss ref_in en b0 b1 b2 pump_en pfd_rst launch_rst preset presethi
+ clk_out ref lost harmonic low high early late vctrl

* reference side
xrb vdd vss ref_in ref ref_buf
xrm vdd vss ref lost ref_monitor

* launcher, line, bias and edge detectors
xcore vdd vss ref en b0 b1 b2 launch_rst vctrl vbp vbn a b harmonic
+ s0 s1 s2 s3 s4 r0 r1 r2 r3 r4 clock_core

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
xln vdd vss ref ret ph5 launch_rst x xb harmonic launcher
xrep vdd vss en vctrl vbp vbn replica_bias
xline vdd vss x xb vbp vbn b0 b1 b2 a ab
+ p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p1b p2b p3b p4b p5b p6b p7b p8b p9b p10b delay_line

* edge detectors: even phases set, odd phases reset
xe1 vdd vss p1 p1b r0 edge_det
xe2 vdd vss p2 p2b s0 edge_det
xe3 vdd vss p3 p3b r1 edge_det
xe4 vdd vss p4 p4b s1 edge_det
xe5 vdd vss p5 p5b r2 edge_det
xe6 vdd vss p6 p6b s2 edge_det
xe7 vdd vss p7 p7b r3 edge_det
xe8 vdd vss p8 p8b s3 edge_det
xe9 vdd vss p9 p9b r4 edge_det
xe10 vdd vss p10 p10b s4 edge_det

* the input stage's converter carries an unused edge detector, so a and b see equal loads
xe0 vdd vss a ab e0 edge_det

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
