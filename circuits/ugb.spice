.subckt ugb vdd vss in out

* bias, about 5 ua from a poly resistor
xrb vdd nb vss sky130_fd_pr__res_xhigh_po_0p35 l=40 $ about 230 kohm
xnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbl pb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nmos pair, for inputs above about 0.6 v, long mirrors against systematic offset
xnt nt nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4x bias, 20 ua
xn1 nm in nt vss sky130_fd_pr__nfet_01v8_lvt w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xn2 out out nt vss sky130_fd_pr__nfet_01v8_lvt w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xnm1 nm nm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low vsg keeps xn1 saturated with 1.3 v in at 1.71 v
xnm2 out nm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pmos pair, for inputs below about 1 v
xpt pt pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 4x bias, 20 ua
xp1 pm in pt vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
xp2 out out pt vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
xpm1 pm pm vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low vgs keeps xp1 saturated with 0.3 v in
xpm2 out pm vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire load
cw_out out vss 3f
cw_nm nm vss 1f
cw_pm pm vss 1f
.ends ugb
