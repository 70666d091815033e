edge detector pulses behind one phase converter and its trims, on the out and outb edges
.include header.spice
.include cells.spice
.param vc=0.8 per=12.5n
vsup vdd 0 {vdd}
vaux vdda 0 {vdd}
vp sp 0 pulse({vc} {vdd} 1n 150p 150p {per/2-150p} {per})
vn sn 0 pulse({vdd} {vc} 1n 150p 150p {per/2-150p} {per})
xrp sp inp 0 sky130_fd_pr__res_high_po_0p35 l=2
xrn sn inn 0 sky130_fd_pr__res_high_po_0p35 l=2
xcp inp 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn inn 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xdut vdd 0 inp inn out outb phase_conv

* next stage: an edge detector and a 5 fF tap on each output
.subckt tap_load vdd vss in
xn vss in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp vdd in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tap_load
* trims at mid-code, biased at the band mirror and clamp gate of the 800 MHz lock point at tt
vbt vbt 0 0.74
vclamp vclamp 0 1.46
xtrim vdda 0 out q vbt vclamp vdda 0 0 0 0 0 edge_trim
xtrimb vdda 0 outb qb vbt vclamp vdda 0 0 0 0 0 edge_trim
xedge vdda 0 q qb pulse edge_det
xtapa vdda 0 out tap_load
xtapb vdda 0 outb tap_load
xtapp vdda 0 pulse tap_load

.tran 2p 27n
.control
run
let half = v(vdd)[0]/2
let tout = -1
let toutb = -1
let pr1 = -1
let pf1 = -1
let pr2 = -1
let pf2 = -1
meas tran tout when v(out)=$&half rise=2
meas tran toutb when v(outb)=$&half rise=2
meas tran pr1 when v(pulse)=$&half rise=1 td=$&tout
meas tran pf1 when v(pulse)=$&half fall=1 td=$&pr1
meas tran pr2 when v(pulse)=$&half rise=1 td=$&toutb
meas tran pf2 when v(pulse)=$&half fall=1 td=$&pr2
if tout > 0 & toutb > 0 & pf1 > pr1 & pf2 > pr2 & pr1 > tout & pr2 > toutb
  let width = max(pf1 - pr1, pf2 - pr2)*1e12
  echo "edge_pulse_max_ps = $&width"
end
.endc
.end
