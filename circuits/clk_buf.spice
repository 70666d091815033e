.subckt clk_buf vdd vss in out

* taper of about 3 from a 4 fF input to the 0.3 pF tree
xn1 a1 in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp1 a1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 ad=0.55 as=0.55 pd=4.38 ps=4.38
xn2 a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.78 as=0.78 pd=5.98 ps=5.98
xp2 a2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn3 a3 a2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xp3 a3 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=2.61 pd=22.32 ps=22.32

* last stage: 20-80 % under 100 ps into 0.3 pF at ss 125 C
xn4 out a3 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=3.48 pd=27.48 ps=27.48
xp4 out a3 vdd vdd sky130_fd_pr__pfet_01v8 w=54 l=0.15 nf=12 ad=7.83 as=7.83 pd=56.49 ps=56.49

* estimated wire load, the output one the strap to the tree root
cw_a3 a3 vss 5f
cw_out out vss 10f
.ends clk_buf
