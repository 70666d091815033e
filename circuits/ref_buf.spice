.subckt ref_buf vdd vss ref_in ref

* input inverter, low-threshold pair
* the lvt nfet holds the thresholds closer to mid-rail across the supply range than a regular one
* wide because the lag on a 2 ns edge falls only as the square root of the width
xp1 trip ref_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
xn1 trip ref_in vss vss sky130_fd_pr__nfet_01v8_lvt w=17.6 l=0.15 nf=4 ad=2.552 as=3.828 pd=18.76 ps=28.14

* keeper stacked under input-gated devices, 16 to 23 mv of hysteresis over the corners
* its current follows the input pair's own, so the hysteresis stays nearly flat with temperature
xpk1 trip ref hold_p vdd sky130_fd_pr__pfet_01v8_lvt w=3.4 l=0.35 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38
xpk2 hold_p ref_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.4 l=0.35 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38
xnk1 trip ref hold_n vss sky130_fd_pr__nfet_01v8_lvt w=1.08 l=0.15 nf=1 ad=0.3132 as=0.3132 pd=2.74 ps=2.74
xnk2 hold_n ref_in vss vss sky130_fd_pr__nfet_01v8_lvt w=1.08 l=0.15 nf=1 ad=0.3132 as=0.3132 pd=2.74 ps=2.74

* output driver, about 30 fF of fanout
xp3 ref trip vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xn3 ref trip vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* estimated wire load
cw_trip trip vss 2f
cw_hold_p hold_p vss 0.3f
cw_hold_n hold_n vss 0.3f
cw_ref ref vss 4f
.ends ref_buf
