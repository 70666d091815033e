.subckt ref_buf vdd vss ref_in ref

* input inverter, low-threshold p side so the cold slow corner keeps its thresholds centred
xp1 trip ref_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xn1 trip ref_in vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* weak keeper from the output gives about 50 mV of hysteresis
xp2 trip ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.5 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xn2 trip ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output driver, about 30 fF of fanout
xp3 ref trip vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xn3 ref trip vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* estimated wire load
cw_trip trip vss 1f
cw_ref ref vss 4f
.ends ref_buf
