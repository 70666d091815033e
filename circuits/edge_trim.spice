.subckt edge_trim vdd vss in out vbt vclamp c5 c4 c3 c2 c1 c0

* input buffer
* The converter's slow rising edge made the added delay bend upwards with the code, by 18% from
* below to above mid-code, and by a different amount in every trim. A sharp edge into the starved
* stage keeps the step even.
xpb1 m in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ light load on the converter
xnb1 m in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpb2 mb m vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnb2 mb m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* starved inverter
* Only the rising output edge is trimmed. The pull-down of n is the band mirror's current, which
* follows the tail current and falls with the band as the stage delay grows.
xpi n mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xni n mb ns vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xns ns vbt vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 10 band mirror units, short so its gate charge kicks vbt little

* binary gate capacitors on n
* A set bit grounds its device's source and drain, so the channel forms while n is high and the
* device's whole gate loads the falling edge. A clear bit holds them at vdd and leaves only the
* overlap. While the edge is timed n falls only to the clamp level, where the set channels are
* still inverted. Bits 3 to 5 are sized from the trim bench at tt with the drivers below.
xc5 sd5 n sd5 vss sky130_fd_pr__nfet_01v8_lvt w=6.05 l=0.35 nf=8 ad=0.88 as=1.1 pd=8.4 ps=10.5 $ 32 steps
xc4 sd4 n sd4 vss sky130_fd_pr__nfet_01v8_lvt w=2.99 l=0.35 nf=4 ad=0.43 as=0.65 pd=4.0 ps=6.0
xc3 sd3 n sd3 vss sky130_fd_pr__nfet_01v8_lvt w=1.52 l=0.35 nf=2 ad=0.22 as=0.44 pd=2.0 ps=3.9
xc2 sd2 n sd2 vss sky130_fd_pr__nfet_01v8_lvt w=0.76 l=0.35 ad=0.22 as=0.22 pd=2.1 ps=2.1
xc1 sd1 n sd1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.34 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc0 sd0 n sd0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.19 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about half of bit 1

* bit drivers
* A set bit's channel charge leaves through its driver's pull-down, which lags the edge by its
* rc and takes that fraction off the bit's weight. The pull-downs follow the bits' weights from
* bit 1 up, so every bit loses the same fraction and the code stays binary.
xpd5 sd5 c5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnd5 sd5 c5 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=4 ad=0.97 as=1.46 pd=7.86 ps=11.79 $ 16 times bit 1
xpd4 sd4 c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnd4 sd4 c4 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=2 ad=0.49 as=0.97 pd=3.94 ps=7.88
xpd3 sd3 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnd3 sd3 c3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpd2 sd2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnd2 sd2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpd1 sd1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnd1 sd1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd0 sd0 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnd0 sd0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* clamp and output node
* Once n has fallen to the clamp level, a fixed fraction of the stage swing below vdd, the clamp
* takes the whole current from o. Every code's charge is thus counted over a swing that follows
* the stage's, and o falls steeply whatever the code, where a comparator on n was slow enough
* to bend the step by 30%.
xcl o vclamp n vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.15 nf=2 ad=0.61 as=1.22 pd=4.78 ps=9.56 $ wide for a low gate voltage at the top of the range
xpc o mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ precharge

* output inverter
xpo out o vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast rising output into the edge detector
xno out o vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire load
cw_m m vss 1f
cw_mb mb vss 1f
cw_n n vss 2f
cw_o o vss 1f
cw_out out vss 2f
.ends edge_trim
