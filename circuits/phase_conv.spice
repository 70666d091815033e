.subckt phase_conv vdd vss inp inn out outb

* input pair on a shared tail
* the tail follows the line's low level, so the device held at that level stays nearly off and
* its side is held high by the cross-coupled load; the mim capacitor supplies the switching charge
* four times the area of 2 by 0.15 um at the same w/l, because its offset set most of the phase spread
xna da inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb db inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* about 57 kohm: a lower value lets the low-level device pull its side down at 1.3 V
xrt tail vss vss sky130_fd_pr__res_xhigh_po_0p35 l=10
xct tail vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* cross-coupled load
* the strength of a minimum device at four times its area, for offset; at 1.26 um the input
* stage's converter switched later than the others, and at 1.68 um it stopped toggling at ss -40 c
xpa da db vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb db da vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26

* output inverters
* only the rising output edge is timed, so the pull-up is wide and the pull-down long; this also
* lifts the threshold to meet da and db early, and keeps the leakage small while the low side sits at the tail
xnoa out da vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpoa out da vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnob outb db vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpob outb db vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire load
cw_da da vss 1f
cw_db db vss 1f
cw_out out vss 2f
cw_outb outb vss 2f
.ends phase_conv
