.subckt loop_filter vdd vss vs vctrl share shareb preset presethi b0 b1 b2

* sampling and main capacitors
* beta = kd icp / (cs + cp) stays within 0.04 to 0.17 over the corners and both range ends: the base
* sets band 0 against the pump's 10 units, and the band plates add 0.67, 1.33 and 2.67 of the base
* (with its switch junctions) on both capacitors, as the band loads add gain, so cs / (cs + cp) stays
* near 0.11 in every band
xcs vs vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.29 pf, with the switches' 0.09 pf on vs an eighth of cs + cp, so a share moves an eighth of the sampled error
xcp1 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5 $ three 0.93 pf plates, a little under the band plates' unit, so that the base with its junctions is three units
xcp2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5
xcp3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5

* band plates, each bottom plate grounded by an nmos while its band bit is high
* A plate's switch scales with the plate, so that each plate settles well within the share in every
* band. An open plate's bottom node floats and follows vctrl; the band changes only under preset,
* and a fall of at most the control range keeps its junction under 0.5 v forward.
xcsb0 vs csp0 sky130_fd_pr__cap_mim_m3_1 w=11.19 l=11.19 $ 0.67, 1.33 and 2.67 times the base cs
xcpb0u0 vctrl cpp0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 2, 4 and 8 unit plates of 1 pf
xcpb0u1 vctrl cpp0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcss0 csp0 b0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 um of switch for about 0.1 pf of plate
xcps0 cpp0 b0 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=5.16 ps=5.74 $ 4 um for each 1 pf unit
xcsb1 vs csp1 sky130_fd_pr__cap_mim_m3_1 w=15.82 l=15.82
xcpb1u0 vctrl cpp1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcpb1u1 vctrl cpp1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcpb1u2 vctrl cpp1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcpb1u3 vctrl cpp1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcss1 csp1 b1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=5.16
xcps1 cpp1 b1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=6.32 ps=6.9
xcsb2 vs csp2 sky130_fd_pr__cap_mim_m3_1 w=22.37 l=22.37
xcpb2u0 vctrl cpp2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcpb2u1 vctrl cpp2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcpb2u2 vctrl cpp2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcpb2u3 vctrl cpp2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcpb2u4 vctrl cpp2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcpb2u5 vctrl cpp2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcpb2u6 vctrl cpp2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcpb2u7 vctrl cpp2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcss2 csp2 b2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=5.16 ps=5.74
xcps2 cpp2 b2 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=4.64 as=5.22 pd=8.64 ps=9.22

* share switch with half-size dummies on both sides, and a segment for every band bit weighted like
* the plates, so the switch conductance follows cs and the share settles the same in every band
xshn vs share vctrl vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ under 1.5 kohm mid-rail, about 0.6 ns against the base cs
xshp vs shareb vctrl vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdsn vs shareb vs vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy, takes back half the channel charge
xdsp vs share vs vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcn vctrl shareb vctrl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcp vctrl share vctrl vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* segment 0: a nand of share and b0 for the pmos gate and a nor of shareb and b0's complement for
* the nmos gate, one gate each, so both gates of the segment cross together
xsg0pa sh0b share vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsg0pb sh0b b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsg0na sh0b share sg0m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsg0nb sg0m b0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsg0bp b0b b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsg0bn b0b b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsg0qa sg0q shareb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsg0qb sh0 b0b sg0q vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsg0ra sh0 shareb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsg0rb sh0 b0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsh0n vs sh0 vctrl vss sky130_fd_pr__nfet_01v8 w=2.68 l=0.15 nf=1 ad=0.7772 as=0.7772 pd=5.94 ps=5.94
xsh0p vs sh0b vctrl vdd sky130_fd_pr__pfet_01v8 w=2.68 l=0.15 nf=1 ad=0.7772 as=0.7772 pd=5.94 ps=5.94
xds0n vs sh0b vs vss sky130_fd_pr__nfet_01v8 w=1.34 l=0.15 nf=1 ad=0.3886 as=0.3886 pd=3.26 ps=3.26
xds0p vs sh0 vs vdd sky130_fd_pr__pfet_01v8 w=1.34 l=0.15 nf=1 ad=0.3886 as=0.3886 pd=3.26 ps=3.26
xdc0n vctrl sh0b vctrl vss sky130_fd_pr__nfet_01v8 w=1.34 l=0.15 nf=1 ad=0.3886 as=0.3886 pd=3.26 ps=3.26
xdc0p vctrl sh0 vctrl vdd sky130_fd_pr__pfet_01v8 w=1.34 l=0.15 nf=1 ad=0.3886 as=0.3886 pd=3.26 ps=3.26
* segment 1
xsg1pa sh1b share vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsg1pb sh1b b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsg1na sh1b share sg1m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsg1nb sg1m b1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsg1bp b1b b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsg1bn b1b b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsg1qa sg1q shareb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsg1qb sh1 b1b sg1q vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsg1ra sh1 shareb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsg1rb sh1 b1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsh1n vs sh1 vctrl vss sky130_fd_pr__nfet_01v8 w=5.36 l=0.15 nf=2 ad=0.7772 as=1.554 pd=5.94 ps=6.52
xsh1p vs sh1b vctrl vdd sky130_fd_pr__pfet_01v8 w=5.36 l=0.15 nf=2 ad=0.7772 as=1.554 pd=5.94 ps=6.52
xds1n vs sh1b vs vss sky130_fd_pr__nfet_01v8 w=2.68 l=0.15 nf=1 ad=0.7772 as=0.7772 pd=5.94 ps=5.94
xds1p vs sh1 vs vdd sky130_fd_pr__pfet_01v8 w=2.68 l=0.15 nf=1 ad=0.7772 as=0.7772 pd=5.94 ps=5.94
xdc1n vctrl sh1b vctrl vss sky130_fd_pr__nfet_01v8 w=2.68 l=0.15 nf=1 ad=0.7772 as=0.7772 pd=5.94 ps=5.94
xdc1p vctrl sh1 vctrl vdd sky130_fd_pr__pfet_01v8 w=2.68 l=0.15 nf=1 ad=0.7772 as=0.7772 pd=5.94 ps=5.94
* segment 2
xsg2pa sh2b share vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsg2pb sh2b b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsg2na sh2b share sg2m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsg2nb sg2m b2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsg2bp b2b b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsg2bn b2b b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsg2qa sg2q shareb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsg2qb sh2 b2b sg2q vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsg2ra sh2 shareb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsg2rb sh2 b2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsh2n vs sh2 vctrl vss sky130_fd_pr__nfet_01v8 w=10.72 l=0.15 nf=4 ad=1.554 as=2.332 pd=6.52 ps=7.1
xsh2p vs sh2b vctrl vdd sky130_fd_pr__pfet_01v8 w=10.72 l=0.15 nf=4 ad=1.554 as=2.332 pd=6.52 ps=7.1
xds2n vs sh2b vs vss sky130_fd_pr__nfet_01v8 w=5.36 l=0.15 nf=2 ad=0.7772 as=1.554 pd=5.94 ps=6.52
xds2p vs sh2 vs vdd sky130_fd_pr__pfet_01v8 w=5.36 l=0.15 nf=2 ad=0.7772 as=1.554 pd=5.94 ps=6.52
xdc2n vctrl sh2b vctrl vss sky130_fd_pr__nfet_01v8 w=5.36 l=0.15 nf=2 ad=0.7772 as=1.554 pd=5.94 ps=6.52
xdc2p vctrl sh2 vctrl vdd sky130_fd_pr__pfet_01v8 w=5.36 l=0.15 nf=2 ad=0.7772 as=1.554 pd=5.94 ps=6.52

* preset levels
* The levels follow the ends of the control range, as the window thresholds do: a copy of a line
* stage's low side at two fifths of a stage settles at the floor node with its tail gate a
* follower's step above it, and its current, mirrored, holds a load-copy diode just above the low
* end and a second one just under the top. The whole reference is powered only under preset.
xdivp pref presetb vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=24 ad=11.6 as=12.76 pd=13.96 ps=14.54 $ about 20 ohm, under 10 mv at the reference current
xfla floor floor pref vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two fifths of a stage load
xflb floor floor pref vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xflp floor vdd fltail vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.3 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xflt fltail flgate vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 nf=1 ad=1.462 as=1.462 pd=10.66 ps=10.66
xflf vss floor flgate vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xflr pref flgate vss sky130_fd_pr__res_xhigh_po_0p35 l=57 $ about 2.5 ua
xmrp mirror floor pref vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the stack
xmrd mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=9.16
xlod plow plow pref vdd sky130_fd_pr__pfet_01v8_lvt w=6.72 l=0.5 nf=4 ad=0.9744 as=1.462 pd=4.52 ps=5.1 $ eight stack loads, for a low tap impedance
xlos plow mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=49.6 l=1 nf=16 ad=7.192 as=8.091 pd=10.84 ps=11.42
xhia phigh phigh pref vdd sky130_fd_pr__pfet_01v8_lvt w=6.72 l=0.5 nf=4 ad=0.9744 as=1.462 pd=4.52 ps=5.1
xhis phigh mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=21 l=1 nf=8 ad=3.045 as=3.806 pd=7.57 ps=8.15
* taps held at ground while the reference is off, so the preset switches leak little
xlooff plow presetb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhioff phigh presetb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* preset select
xpbp presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpbn presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhbp presethib presethi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhbn presethib presethi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlop1 lom presetb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlop2 golow presethi lom vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlon1 golow presetb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlon2 golow presethi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhip1 him presetb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhip2 gohigh presethib him vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhin1 gohigh presetb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhin2 gohigh presethib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlbp golowb golow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlbn golowb golow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhbp2 gohighb gohigh vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhbn2 gohighb gohigh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* preset switches, long so that they leak little when off; with the ones on vctrl at 16 um, band 7
* settles with a time constant of 40 to 70 ns over the corners
xlsn vs golow plow vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlsp vs golowb plow vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhsn vs gohigh phigh vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhsp vs gohighb phigh vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlcn vctrl golow plow vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=6.32 ps=6.9
xlcp vctrl golowb plow vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=6.32 ps=6.9
xhcn vctrl gohigh phigh vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=6.32 ps=6.9
xhcp vctrl gohighb phigh vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=6.32 ps=6.9


* clamp references, a diode on a poly divider for each end
xcla vdd glow vss sky130_fd_pr__res_xhigh_po_0p35 l=180 $ about 1.2 mohm, 1 ua
xcld glow glow clow vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ four clamp units
xclb clow vss vss sky130_fd_pr__res_xhigh_po_0p35 l=45 $ knee near 0.26 v at tt
xchb ghigh vss vss sky130_fd_pr__res_xhigh_po_0p35 l=130
xchd ghigh ghigh chigh vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xcha vdd chigh vss sky130_fd_pr__res_xhigh_po_0p35 l=70 $ knee near 1.45 v at tt

* clamps on vs, a quarter of the reference device, so 0.25 ua at the reference voltage
xclamplo vdd glow vs vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamphi vss ghigh vs vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire load
cw_vs vs vss 5f
cw_pref pref vss 5f
cw_floor floor vss 2f
cw_flgate flgate vss 1f
cw_mirror mirror vss 3f
cw_plow plow vss 5f
cw_phigh phigh vss 5f
cw_vctrl vctrl vss 30f
cw_sh share vss 3f
cw_shb shareb vss 3f
* band plates: bottom-plate wiring grows with the bank, band bits run along it to every switch
cw_csp0 csp0 vss 2f
cw_csp1 csp1 vss 2f
cw_csp2 csp2 vss 3f
cw_cpp0 cpp0 vss 3f
cw_cpp1 cpp1 vss 5f
cw_cpp2 cpp2 vss 10f
cw_b0 b0 vss 6f
cw_b1 b1 vss 6f
cw_b2 b2 vss 8f
cw_b0b b0b vss 1f
cw_b1b b1b vss 1f
cw_b2b b2b vss 1f
cw_sh0 sh0 vss 2f
cw_sh0b sh0b vss 2f
cw_sh1 sh1 vss 2f
cw_sh1b sh1b vss 2f
cw_sh2 sh2 vss 3f
cw_sh2b sh2b vss 3f
* preset switch gates
cw_golow golow vss 3f
cw_golowb golowb vss 3f
cw_gohigh gohigh vss 3f
cw_gohighb gohighb vss 3f
.ends loop_filter
