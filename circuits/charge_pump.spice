.subckt charge_pump vdd vss en up upb dn dnb vbn b0 b1 b2 vs idle

* tail width of the delay cell, its ratio to the reference leg, and the leg weights in units
.param wtail=12 ratio=5 kref=8 kbase=10 k1=1 k2=2 k4=4

* reference from the stage bias, about 9 ua at a 62 ua tail (800 mhz at ss); ratio sets beta near 0.17 at tt
xref pref vbn vss vss sky130_fd_pr__nfet_01v8 w={wtail/ratio} l=0.5 nf=1 ad={0.29*wtail/ratio} as={0.29*wtail/ratio} pd={2*(wtail/ratio+0.29)} ps={2*(wtail/ratio+0.29)} $ same l as the tail so the ratio holds
xpdio pref pref vdd vdd sky130_fd_pr__pfet_01v8 w={2*kref} l=2 nf={kref} ad={0.145*2*(kref+1)} as={0.145*2*(kref+1)} pd={(kref+1)*(2+0.29)} ps={(kref+1)*(2+0.29)} $ kref units of 2/2, long for match and output resistance
xpmir nref pref vdd vdd sky130_fd_pr__pfet_01v8 w={2*kref} l=2 nf={kref} ad={0.145*2*(kref+1)} as={0.145*2*(kref+1)} pd={(kref+1)*(2+0.29)} ps={(kref+1)*(2+0.29)}
xndio nref nref vss vss sky130_fd_pr__nfet_01v8 w={2*kref} l=4 nf={kref} ad={0.145*2*(kref+1)} as={0.145*2*(kref+1)} pd={(kref+1)*(2+0.29)} ps={(kref+1)*(2+0.29)} $ kref units of 2/4, same area as a pmos unit so both leg nodes carry the same capacitance

* leg enables, a leg is on when its band bit is low
xenbp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenbn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe0p e0 enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xe0n e0 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe1p1 e1m enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xe1p2 e1 b0 e1m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xe1n1 e1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe1n2 e1 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe2p1 e2m enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xe2p2 e2 b1 e2m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xe2n1 e2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe2n2 e2 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe4p1 e4m enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xe4p2 e4 b2 e4m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xe4n1 e4 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe4n2 e4 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe1bp e1b e1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xe1bn e1b e1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe2bp e2b e2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xe2bn e2b e2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe4bp e4b e4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xe4bn e4b e4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate switches: a disabled leg has its gate tied to its own rail
xg0n gn0 e0 nref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg0p gn0 enb nref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg0o gn0 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh0n gp0 e0 pref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh0p gp0 enb pref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh0o gp0 e0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg1n gn1 e1 nref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg1p gn1 e1b nref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg1o gn1 e1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh1n gp1 e1 pref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh1p gp1 e1b pref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh1o gp1 e1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg2n gn2 e2 nref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg2p gn2 e2b nref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg2o gn2 e2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh2n gp2 e2 pref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh2p gp2 e2b pref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh2o gp2 e2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg4n gn4 e4 nref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg4p gn4 e4b nref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg4o gn4 e4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh4n gp4 e4 pref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh4p gp4 e4b pref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh4o gp4 e4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sink legs
xsn0 nx gn0 vss vss sky130_fd_pr__nfet_01v8 w={2*kbase} l=4 nf={kbase} ad={0.145*2*(kbase+1)} as={0.145*2*(kbase+1)} pd={(kbase+1)*(2+0.29)} ps={(kbase+1)*(2+0.29)}
xsn1 nx gn1 vss vss sky130_fd_pr__nfet_01v8 w={2*k1} l=4 nf={k1} ad={0.145*2*(k1+1)} as={0.145*2*(k1+1)} pd={(k1+1)*(2+0.29)} ps={(k1+1)*(2+0.29)}
xsn2 nx gn2 vss vss sky130_fd_pr__nfet_01v8 w={2*k2} l=4 nf={k2} ad={0.145*2*(k2+1)} as={0.145*2*(k2+1)} pd={(k2+1)*(2+0.29)} ps={(k2+1)*(2+0.29)}
xsn4 nx gn4 vss vss sky130_fd_pr__nfet_01v8 w={2*k4} l=4 nf={k4} ad={0.145*2*(k4+1)} as={0.145*2*(k4+1)} pd={(k4+1)*(2+0.29)} ps={(k4+1)*(2+0.29)}

* source legs
xsp0 px gp0 vdd vdd sky130_fd_pr__pfet_01v8 w={2*kbase} l=2 nf={kbase} ad={0.145*2*(kbase+1)} as={0.145*2*(kbase+1)} pd={(kbase+1)*(2+0.29)} ps={(kbase+1)*(2+0.29)}
xsp1 px gp1 vdd vdd sky130_fd_pr__pfet_01v8 w={2*k1} l=2 nf={k1} ad={0.145*2*(k1+1)} as={0.145*2*(k1+1)} pd={(k1+1)*(2+0.29)} ps={(k1+1)*(2+0.29)}
xsp2 px gp2 vdd vdd sky130_fd_pr__pfet_01v8 w={2*k2} l=2 nf={k2} ad={0.145*2*(k2+1)} as={0.145*2*(k2+1)} pd={(k2+1)*(2+0.29)} ps={(k2+1)*(2+0.29)}
xsp4 px gp4 vdd vdd sky130_fd_pr__pfet_01v8 w={2*k4} l=2 nf={k4} ad={0.145*2*(k4+1)} as={0.145*2*(k4+1)} pd={(k4+1)*(2+0.29)} ps={(k4+1)*(2+0.29)}

* steering switches, the idle side is held at vs so the leg drains never move
xupn nx up vs vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt and wide so the leg node settles within a 150 ps pulse at mid-rail
xupp nx upb vs vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ takes over near 1.3 v where the nmos runs out of overdrive
xuin nx upb idle vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xuip nx up idle vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdnn px dn vs vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdnp px dnb vs vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdin px dnb idle vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdip px dn idle vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dummies on vs, half the channel of a switch, take back the charge it releases
xupnd vs upb vs vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xuppd vs up vs vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdnnd vs dnb vs vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdnpd vs dn vs vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* idle reservoir, also the buffer's load capacitance
xcidle idle vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pf holds idle through a pump pulse and sets the buffer bandwidth

* estimated wire load
cw_nx nx vss 3f
cw_px px vss 3f
cw_vs vs vss 5f
cw_idle idle vss 5f
cw_pref pref vss 2f
cw_nref nref vss 2f
.ends charge_pump
