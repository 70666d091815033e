.subckt replica_bias vdd vss en vctrl vbp vbn

* enable
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives four small gates
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same
xoffn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ discharges about 1 pf of tail gates in a few ns

* vbp is vctrl through metal. The load gates draw no current and a buffer would add offset and noise.
rtie vctrl vbp sky130_fd_pr__res_generic_m1 w=0.5 l=4

* replica half-stage
xrdiode rep rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the cell load
xrbias rep vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the cell load
xrpair rep vdd rtail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the cell pair device, fully on
xrtail rtail vbnamp vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ copy of the cell tail

* The line's vbn plates and tail gates (about 4.7 pf) are the amplifier's compensating load. They
* reach it through about 100 ohm of poly, which puts a zero near 340 mhz in the loop and holds the
* phase margin where the nmos half adds its gain at the top of the control range.
xriso vbnamp vbn sky130_fd_pr__res_generic_po w=1 l=2 $ about 100 ohm

* amplifier bias, about 17 ua from a poly resistor
xbsw bres enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, drops under 50 mv
xbres bres nbias vss sky130_fd_pr__res_xhigh_po_0p35 l=8 $ 53 kohm
xbdiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for mirror accuracy
xboff nbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min size
xbleg pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 leg for the pmos tail
xbpoff pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min size
xbpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for mirror accuracy

* nmos-input half, active for vctrl above about 0.6 v
* The mirror supply is switched because with vbn pulled low the input pair conducts backwards
* from the mirror into vbn, and the tail switch alone does not stop it.
xampsw vamp enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ under 20 mv drop at 70 ua
xntail ntail nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 4x bias: more gain here costs phase margin at the top of the range
xnin1 nmir rep ntail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for input range, near weak inversion for gm
xnin2 vbnamp vctrl ntail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same
xnmir1 nmir nmir vamp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for output resistance, sets the amplifier offset
xnmir2 vbnamp nmir vamp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same

* pmos-input half, active for vctrl below about 1.1 v
xptail ptail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ 16x bias: this half alone charges the plates at the low end of vctrl
xpin1 pmir rep ptail vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ lvt for input range, near weak inversion for gm
xpin2 vbnamp vctrl ptail vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ same
xpmir1 pmir pmir vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ wide for a low diode voltage, long for output resistance
xpmir2 vbnamp pmir vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ same

* start-up
* The sense device copies the tail current density, so the pull-up holds the start node high
* only while the line current is almost zero. en lifts the node through a small capacitor at
* once, because a weak pull-up alone took 8 ns to raise it at ss -40 C. While the node is high,
* a pmos charges vbn and the boost pulls the pmos half's tail bias down, so that half drives
* several times its bias into the plates. Both let go once vbn passes the sense device's
* threshold.
xsusense sux vbnamp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trips below 0.1 ua/um of tail density
xsupull sux enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 2 ua, off with en
xsucap en sux sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 ff against about 20 ff on the node
xsuoff sux enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min size
xsuip suxb sux vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsuin suxb sux vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsukick vbnamp suxb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsuboost pbias sux vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire load
cw_rep rep vss 2f
cw_vbn vbn vss 10f
cw_vbnamp vbnamp vss 3f
cw_sux sux vss 1f
cw_suxb suxb vss 1f
cw_vbp vbp vss 10f
.ends replica_bias
