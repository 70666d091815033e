.subckt ref_buf vdd vss ref_in ref

* input inverter, low-threshold p side so the cold slow corner keeps its thresholds centred
* wide so that a 2 ns input edge moves trip quickly; the n side holds the hot thresholds near mid-rail
xp1 trip ref_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xn1 trip ref_in vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74

* weak keeper from the output, 16 to 50 mv of hysteresis over the corners
xp2 trip ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xn2 trip ref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.7 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output driver, about 30 fF of fanout
xp3 ref trip vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xn3 ref trip vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* estimated wire load
cw_trip trip vss 1f
cw_ref ref vss 4f
.ends ref_buf
