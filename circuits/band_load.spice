.subckt band_load vdd vss node s0 s1 s2

* base load, always on
xbase node vdd sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 $ 9 ff, gives back the converter's larger input pair; fastest band 0.34 ns at ss

* binary capacitors of 1, 2 and 4 units, each switched in while its select is low
* A selected switch ties the bottom plate to vdd. A floating plate stays at or below vdd because
* the node only swings down from vdd, so the switch junction never forward biases. The selects are
* the inverted band bits, made once for the whole line.
xcap0 node plate0 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 $ 26 ff unit: seven of them reach 1.4 ns at ff
xsw0 plate0 s0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 kohm keeps rc under a tenth of the stage delay
xcap1 node plate1 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=7.2 $ two units
xsw1 plate1 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=1.16 pd=6.87 ps=9.16 $ two unit switches
xcap2 node plate2 sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2 $ four units
xsw2 plate2 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.45 as=1.74 pd=11.45 ps=13.74 $ four unit switches

.ends band_load
