.subckt band_load vdd vss node b0 b1 b2

* bit inverters
xinvp0 sel0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives at most four 2 um gates
xinvn0 sel0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min size
xinvp1 sel1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives at most four 2 um gates
xinvn1 sel1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min size
xinvp2 sel2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives at most four 2 um gates
xinvn2 sel2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min size

* base load, always on
xbase node vdd sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7 $ 15 ff, brings the fastest band to 0.33 ns at ss

* unit capacitors, 1, 2 and 4 per bit
* A selected switch ties the bottom plate to vdd. A floating plate stays at or below vdd because
* the node only swings down from vdd, so the switch junction never forward biases.
xcap0 node plate0 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 $ 26 ff unit: seven of them reach 1.4 ns at ff
xsw0 plate0 sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 kohm keeps rc under a tenth of the stage delay
xcap1 node plate1 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 $ 26 ff unit: seven of them reach 1.4 ns at ff
xsw1 plate1 sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 kohm keeps rc under a tenth of the stage delay
xcap2 node plate2 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 $ 26 ff unit: seven of them reach 1.4 ns at ff
xsw2 plate2 sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 kohm keeps rc under a tenth of the stage delay
xcap3 node plate3 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 $ 26 ff unit: seven of them reach 1.4 ns at ff
xsw3 plate3 sel2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 kohm keeps rc under a tenth of the stage delay
xcap4 node plate4 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 $ 26 ff unit: seven of them reach 1.4 ns at ff
xsw4 plate4 sel2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 kohm keeps rc under a tenth of the stage delay
xcap5 node plate5 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 $ 26 ff unit: seven of them reach 1.4 ns at ff
xsw5 plate5 sel2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 kohm keeps rc under a tenth of the stage delay
xcap6 node plate6 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 $ 26 ff unit: seven of them reach 1.4 ns at ff
xsw6 plate6 sel2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 kohm keeps rc under a tenth of the stage delay

* estimated wire load
cw_node node vss 2f
.ends band_load
