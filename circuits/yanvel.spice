* yanvel top level and its clock core
* levels above the leaf cells and delay_line; the benches include them after those

.subckt yanvel vdd vss ref_in en b0 b1 b2 pump_en pfd_rst launch_rst preset presethi
+ clk_out ref lost harmonic low high early late vctrl

* reference side
xrb vdd vss ref_in ref ref_buf
xrm vdd vss ref lost ref_monitor

* launcher, line, bias and edge detectors
xcore vdd vss ref en b0 b1 b2 launch_rst vctrl vbp vbn a p10b harmonic
+ s0 s1 s2 s3 s4 r0 r1 r2 r3 r4 clock_core

* edge combiner and clock buffer
xcomb vdd vss s0 s1 s2 s3 s4 r0 r1 r2 r3 r4 comb combb pulse_comb
xcbuf vdd vss comb clk_out clk_buf

* detector, pump and sampled filter
xpfd vdd vss a p10b pfd_rst up upb dn dnb pfd
xcp vdd vss pump_en up upb dn dnb vbn b0 b1 b2 vs idle charge_pump
xugb vdd vss vs idle ugb
xshare vdd vss ref up dn share shareb share_gen
xlf vdd vss vs vctrl share shareb preset presethi loop_filter

* monitors
xvw vdd vss ref vctrl low high vc_window
xlw vdd vss a p10b up dn early late lock_window

* wire loads: reference distribution, control
cwref ref vss 15f
cwvc vctrl vss 10f
.ends yanvel

* the launcher and line with everything that loads the line: the line bench drives this level
* with the detector and lock window on a and p10b, so it sees the same loads as in the loop
.subckt clock_core vdd vss ref en b0 b1 b2 launch_rst vctrl vbp vbn a p10b harmonic
+ s0 s1 s2 s3 s4 r0 r1 r2 r3 r4
xln vdd vss ref p9 p5 launch_rst x xb harmonic launcher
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

* gate loads standing in for the taps a converter does not drive: every converter output carries
* its edge detector and about 10 fF of gates (the launcher's ret input alone is about 10 fF, and
* the detector and lock window inputs about 2 fF each)
xta vdd vss a tap_gate
xtab vdd vss ab tap_gate2
xtp10b vdd vss p10b tap_gate
xtp10 vdd vss p10 tap_gate2
xtp9b vdd vss p9b tap_gate2
xtp5 vdd vss p5 tap_gate
xtp5b vdd vss p5b tap_gate2
xtp1 vdd vss p1 tap_gate2
xtp1b vdd vss p1b tap_gate2
xtp2 vdd vss p2 tap_gate2
xtp2b vdd vss p2b tap_gate2
xtp3 vdd vss p3 tap_gate2
xtp3b vdd vss p3b tap_gate2
xtp4 vdd vss p4 tap_gate2
xtp4b vdd vss p4b tap_gate2
xtp6 vdd vss p6 tap_gate2
xtp6b vdd vss p6b tap_gate2
xtp7 vdd vss p7 tap_gate2
xtp7b vdd vss p7b tap_gate2
xtp8 vdd vss p8 tap_gate2
xtp8b vdd vss p8b tap_gate2

* wire from the detector taps to the detector
cwa a vss 8f
cwb p10b vss 8f

.ends clock_core

* a gate of about 5 fF with its output unused, standing in for a tap input
.subckt tap_gate vdd vss in
xn vss in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp vdd in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tap_gate

* two such gates
.subckt tap_gate2 vdd vss in
xn vss in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.44 as=0.58 pd=4.44 ps=5.16
xp vdd in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=1.16 pd=6.87 ps=9.16
.ends tap_gate2
