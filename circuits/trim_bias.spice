.subckt trim_bias vdd vss vbn vbp b0 b1 b2 vbt vclamp

* bias taps
* The taps on vbn and vbp see only gates, each behind an rc of about 25 ns, so the trims'
* switching kicks stay off the line's bias.
xrvbn vbn vbnf vss sky130_fd_pr__res_xhigh_po_0p35 l=8
xcvbn vbnf vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xrvbp vbp vbpf vss sky130_fd_pr__res_xhigh_po_0p35 l=8
xcvbp vbpf vdd sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* tail copy into the band mirror
xcin mir vbnf vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a third of a cell tail
xmd mir mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for mirror accuracy
xmo bank mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* band mirror
* The diode side holds 3 units and 2, 4 and 8 more on the band bits, as the band loads hold
* 0.67, 1.33 and 2.67 of the stage's base load, so the trims' current falls as the stage delay
* grows. A drain switch leaves an off group's current at zero without touching the gate.
xu3 bank bank vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 units of 1 by 0.5 um, low overdrive for the trims' headroom
xu2 d2 bank vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2 bank b0 d2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drops a few mv
xu4 d4 bank vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xs4 bank b1 d4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xu8 d8 bank vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xs8 bank b2 d8 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* trim bias rc, shared by every trim's current source
* A source's gate charge changes as its drain leaves the rail at each edge. With 2 pF behind
* 53 kohm and sources 1 um long, one code set against another moved vbt by about 1 mV and a
* later trim by 5.6 ps. Four plates behind a quarter of the resistor, with the same 100 ns
* corner, and sources half as long cut that to 1.3 ps.
xrvbt bank vbt vss sky130_fd_pr__res_xhigh_po_0p35 l=2
xcvbt1 vbt vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcvbt2 vbt vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcvbt3 vbt vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcvbt4 vbt vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* clamp level
* A half-size copy of a stage's load pair carries three eighths of the tail current, three
* quarters of what it carries at the stage's low level, so mid stands a fixed fraction of the
* stage swing above vctrl (0.61 and 1.04 V at the ends of the range at tt). Midway would put the
* clamp's gate above vdd at the top of the range.
xmidd mid mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half a cell load
xmidb mid vbpf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same
xmidt mid vbnf vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.5 ad=1.31 as=1.31 pd=9.58 ps=9.58 $ three eighths of a cell tail

* clamp gate, a clamp copy's gate-source voltage above mid
* The copy runs at a sixteenth of a clamp's current density, so the clamp level lies below mid by
* the difference of their gate voltages. The difference grows with the current, which lengthens
* the step in the fast bands, at the fast end of the range and in the slow process, where the
* stage delay holds more that does not scale with the load. The copy's current leaves mid
* through a sink of the same units, so the load pair keeps its three eighths of the tail current.
xrs rp vbt vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ a twentieth of a trim's 10 units
xrd rp rp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ wide, so the copy stays saturated under vclamp
xro vclamp rp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xrc vclamp vclamp mid vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15 nf=2 ad=0.49 as=0.97 pd=3.94 ps=7.88 $ a sixteenth of the clamp current density
xrk mid vbt vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same
xcclamp vclamp vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pf takes the clamps' kicks

* estimated wire load
cw_mir mir vss 1f
cw_bank bank vss 2f
cw_mid mid vss 2f
cw_rp rp vss 1f
cw_vclamp vclamp vss 20f
cw_vbt vbt vss 20f
.ends trim_bias
