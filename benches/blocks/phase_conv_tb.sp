Phase converter bench: one line-like differential phase into one converter
.include header.spice
.include $ROOT/circuits/phase_conv.spice
.include $ROOT/circuits/edge_det.spice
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
xedge vdda 0 out outb pulse edge_det
xtapa vdda 0 out tap_load
xtapb vdda 0 outb tap_load
xtapp vdda 0 pulse tap_load

.tran 2p 27n
.control
run
meas tran vsupply find v(vdd) at=1n
meas tran tin_r when v(inp)=v(inn) rise=2
meas tran tin_f when v(inp)=v(inn) fall=2
meas tran tout_r when v(out)={vdd/2} rise=2
meas tran toutb_r when v(outb)={vdd/2} rise=2
meas tran tout_f when v(out)={vdd/2} fall=2
meas tran toutb_f when v(outb)={vdd/2} fall=2
meas tran pr1 when v(pulse)={vdd/2} rise=1 td=tout_r
meas tran pf1 when v(pulse)={vdd/2} fall=1 td=pr1
meas tran pr2 when v(pulse)={vdd/2} rise=1 td=toutb_r
meas tran pf2 when v(pulse)={vdd/2} fall=1 td=pr2
meas tran pmax max v(pulse) from=tin_r to=tin_f
meas tran iavg avg i(vsup) from=12.5n to=25n
meas tran tail find v(xdut.tail) at=12n
let dr = (tout_r - tin_r)*1e12
let dbr = (toutb_r - tin_f)*1e12
let df = (tout_f - tin_f)*1e12
let dbf = (toutb_f - tin_r)*1e12
let w1 = (pf1 - pr1)*1e12
let w2 = (pf2 - pr2)*1e12
let pw = -iavg*vsupply*1e6
echo "out_rise_ps = $&dr"
echo "outb_rise_ps = $&dbr"
echo "out_fall_ps = $&df"
echo "outb_fall_ps = $&dbf"
echo "pulse_width_out_ps = $&w1"
echo "pulse_width_outb_ps = $&w2"
echo "pulse_peak_v = $&pmax"
echo "tail_v = $&tail"
echo "conv_power_uw = $&pw"
.endc
.end
