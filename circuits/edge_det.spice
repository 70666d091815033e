.subckt edge_det vdd vss in inb pulse

* delayed copies, falling a set time after each rising input
* x is discharged by a starved nfet, so the pulse stretches with slow nfets as the combiner's set
* pull-down does, and the short high_po tail offsets part of the nfet's loss of drive when hot
xnda x in sa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrda sa vss vss sky130_fd_pr__res_high_po_0p35 l=4
* restores x fully before the next edge, so the width does not depend on the reference rate
xpua x in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* gate load that centres the width in its range
xcxa vss x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.12 as=0.12 pd=1.42 ps=1.42
xndb xb inb sb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrdb sb vss vss sky130_fd_pr__res_high_po_0p35 l=4
xpub xb inb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcxb vss xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.12 as=0.12 pd=1.42 ps=1.42

* one low-going pulse per side
* wide low-threshold stacks, so pa and pb go low before x and xb sag, and the stacks keep
* conducting down to a low x at ss -40 c, where the pulse otherwise ends before it is full height
xnia pa in ma vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnxa ma x vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* about 19 kohm: only holds pa high between edges
xrka vdd pa vss sky130_fd_pr__res_high_po_0p35 l=20
* ends the pulse once x falls, rather than the poly pull-up
xpxa pa x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnib pb inb mb vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnxb mb xb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xrkb vdd pb vss sky130_fd_pr__res_high_po_0p35 l=20
xpxb pb xb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* output nand
* the rising edge goes through the parallel pull-ups alone, and the pull-down is split into two
* stacks of opposite order, so a pulse from either side starts after the same delay
* 3.4 um pull-ups: at 1.26 um the pulse reached only 1.3 V at ss -40 c before x cut it short
xpoa pulse pa vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.99 as=0.99 pd=7.38 ps=7.38
xpob pulse pb vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.99 as=0.99 pd=7.38 ps=7.38
xnoa pulse pa moa vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnob moa pb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnoc pulse pb mob vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnod mob pa vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* estimated wire load
cw_x x vss 1f
cw_xb xb vss 1f
cw_pulse pulse vss 3f
.ends edge_det
