.subckt edge_trim vdd vss in out vbn c5 c4 c3 c2 c1 c0

* input buffer
* The converter's slow rising edge made the added delay bend upwards with the code, by 18% from
* below to above mid-code, and by a different amount in every trim. A sharp edge into the starved
* stage keeps the step even.
xpb1 m in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ light load on the converter
xnb1 m in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpb2 mb m vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnb2 mb m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* starved inverter
* Only the rising output edge is trimmed. The pull-down of n is a copy of the line's tail current,
* so the step follows the stage delay over the corners, as the spacing error does.
xpi n mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xni n mb ns vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xns ns vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ two thirds of a line tail

* binary gate capacitors on n
* A set bit grounds its device's source and drain, so the channel forms while n is high and the
* device's whole gate loads the falling edge. A clear bit holds them at vdd and leaves only the
* overlap. Wide lvt devices keep the channel on down to the output inverter's threshold.
xc5 sd5 n sd5 vss sky130_fd_pr__nfet_01v8_lvt w=7.36 l=0.35 nf=8 ad=1.07 as=1.33 pd=8.8 ps=11.0 $ 32 steps
xc4 sd4 n sd4 vss sky130_fd_pr__nfet_01v8_lvt w=3.32 l=0.35 nf=4 ad=0.48 as=0.72 pd=4.1 ps=6.1
xc3 sd3 n sd3 vss sky130_fd_pr__nfet_01v8_lvt w=1.58 l=0.35 nf=2 ad=0.23 as=0.46 pd=2.0 ps=4.0
xc2 sd2 n sd2 vss sky130_fd_pr__nfet_01v8_lvt w=0.76 l=0.35 ad=0.22 as=0.22 pd=2.1 ps=2.1
xc1 sd1 n sd1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.34 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc0 sd0 n sd0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.19 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about half of bit 1; every bit within 4% of its binary weight at ss 125 c

* bit drivers
xpd5 sd5 c5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnd5 sd5 c5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd4 sd4 c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnd4 sd4 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd3 sd3 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnd3 sd3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd2 sd2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnd2 sd2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd1 sd1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnd1 sd1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd0 sd0 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnd0 sd0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output inverter
xpo out n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast rising output into the edge detector
xno out n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire load
cw_m m vss 1f
cw_mb mb vss 1f
cw_n n vss 2f
cw_out out vss 2f
.ends edge_trim
