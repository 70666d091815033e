.subckt charge_pump vdd vss en up upb dn dnb vbn vs idle

* tail width of the delay cell, its ratio to the reference leg, and the legs in units
* Ten units (about 29 ua at mid-range at tt) against the filter's 3.3 pf base hold beta under 0.17 in
* every band. Fewer units would let the base shrink further, but the static error at the slow corner
* grows as the current falls (52 ps at ss 125 c with nine units).
.param wtail=12 ratio=5 kref=8 kleg=10

* reference from the stage bias, about 9 ua at a 62 ua tail (800 mhz at ss)
xref pref vbn vss vss sky130_fd_pr__nfet_01v8 w={wtail/ratio} l=0.5 nf=1 ad={0.29*wtail/ratio} as={0.29*wtail/ratio} pd={2*(wtail/ratio+0.29)} ps={2*(wtail/ratio+0.29)} $ same l as the tail so the ratio holds
xpdio pref pref vdd vdd sky130_fd_pr__pfet_01v8 w={2*kref} l=2 nf={kref} ad={0.145*2*(kref+1)} as={0.145*2*(kref+1)} pd={(kref+1)*(2+0.29)} ps={(kref+1)*(2+0.29)} $ kref units of 2/2, long for match and output resistance
xpmir nref pref vdd vdd sky130_fd_pr__pfet_01v8 w={2*kref} l=2 nf={kref} ad={0.145*2*(kref+1)} as={0.145*2*(kref+1)} pd={(kref+1)*(2+0.29)} ps={(kref+1)*(2+0.29)}
xndio nref nref vss vss sky130_fd_pr__nfet_01v8 w={2*kref} l=4 nf={kref} ad={0.145*2*(kref+1)} as={0.145*2*(kref+1)} pd={(kref+1)*(2+0.29)} ps={(kref+1)*(2+0.29)} $ kref units of 2/4, same area as a pmos unit so both leg nodes carry the same capacitance

* leg enable
xenbp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenbn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe0p e0 enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xe0n e0 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate switches: while disabled the legs' gates are tied to their own rails
xg0n gn0 e0 nref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg0p gn0 enb nref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg0o gn0 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh0n gp0 e0 pref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh0p gp0 enb pref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh0o gp0 e0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sink leg
xsn0 nx gn0 vss vss sky130_fd_pr__nfet_01v8 w={2*kleg} l=4 nf={kleg} ad={0.145*2*(kleg+1)} as={0.145*2*(kleg+1)} pd={(kleg+1)*(2+0.29)} ps={(kleg+1)*(2+0.29)}

* source leg
xsp0 px gp0 vdd vdd sky130_fd_pr__pfet_01v8 w={2*kleg} l=2 nf={kleg} ad={0.145*2*(kleg+1)} as={0.145*2*(kleg+1)} pd={(kleg+1)*(2+0.29)} ps={(kleg+1)*(2+0.29)}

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
