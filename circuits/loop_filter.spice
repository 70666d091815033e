.subckt loop_filter vdd vss vs vctrl share shareb preset presethi

* sampling and main capacitors
* beta = 2 kd icp / (cs + cp) is about 0.09 with kd 10 ns/v and 20 ua. cs is kept small against cp so that a
* whole period of pump current moves vs by at most 0.5 v, and a share moves an eighth of the sampled error
xcs vs vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pf
xcp1 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ four 1 pf plates, 4 pf
xcp2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcp3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcp4 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* share switch with half-size dummies on both sides
xshn vs share vctrl vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ under 1.5 kohm mid-rail, settles the share in the pulse
xshp vs shareb vctrl vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdsn vs shareb vs vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy, takes back half the channel charge
xdsp vs share vs vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcn vctrl shareb vctrl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcp vctrl share vctrl vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* preset levels, 0.2 and 0.4 of vdd
* the divider is twenty equal segments so that the contact heads do not skew the ratio
xr1 vdd pd19 vss sky130_fd_pr__res_xhigh_po_0p35 l=1 $ twenty of these, about 130 kohm in all
xr2 pd19 pd18 vss sky130_fd_pr__res_xhigh_po_0p35 l=1
xr3 pd18 pd17 vss sky130_fd_pr__res_xhigh_po_0p35 l=1
xr4 pd17 pd16 vss sky130_fd_pr__res_xhigh_po_0p35 l=1
xr5 pd16 pd15 vss sky130_fd_pr__res_xhigh_po_0p35 l=1
xr6 pd15 pd14 vss sky130_fd_pr__res_xhigh_po_0p35 l=1
xr7 pd14 pd13 vss sky130_fd_pr__res_xhigh_po_0p35 l=1
xr8 pd13 pd12 vss sky130_fd_pr__res_xhigh_po_0p35 l=1
xr9 pd12 pd11 vss sky130_fd_pr__res_xhigh_po_0p35 l=1
xr10 pd11 pd10 vss sky130_fd_pr__res_xhigh_po_0p35 l=1
xr11 pd10 pd9 vss sky130_fd_pr__res_xhigh_po_0p35 l=1
xr12 pd9 phigh vss sky130_fd_pr__res_xhigh_po_0p35 l=1
xr13 phigh pd7 vss sky130_fd_pr__res_xhigh_po_0p35 l=1
xr14 pd7 pd6 vss sky130_fd_pr__res_xhigh_po_0p35 l=1
xr15 pd6 pd5 vss sky130_fd_pr__res_xhigh_po_0p35 l=1
xr16 pd5 plow vss sky130_fd_pr__res_xhigh_po_0p35 l=1
xr17 plow pd3 vss sky130_fd_pr__res_xhigh_po_0p35 l=1
xr18 pd3 pd2 vss sky130_fd_pr__res_xhigh_po_0p35 l=1
xr19 pd2 pd1 vss sky130_fd_pr__res_xhigh_po_0p35 l=1
xr20 pd1 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=1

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

* preset switches, long so that they leak little when off
xlsn vs golow plow vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlsp vs golowb plow vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlcn vctrl golow plow vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlcp vctrl golowb plow vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhsn vs gohigh phigh vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhsp vs gohighb phigh vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhcn vctrl gohigh phigh vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhcp vctrl gohighb phigh vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
cw_vctrl vctrl vss 10f
.ends loop_filter
