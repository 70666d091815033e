phase_conv quick bench
.include header.spice
.include $ROOT/circuits/phase_conv.spice
.param vc=0.8 per=12.5n
vsup vdd 0 {vdd}
vp sp 0 pulse({vc} {vdd} 1n 150p 150p {per/2-150p} {per})
vn sn 0 pulse({vdd} {vc} 1n 150p 150p {per/2-150p} {per})
xrp sp inp 0 sky130_fd_pr__res_high_po_0p35 l=2
xrn sn inn 0 sky130_fd_pr__res_high_po_0p35 l=2
xcp inp 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn inn 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xdut vdd 0 inp inn out outb phase_conv
cl1 out 0 8f
cl2 outb 0 8f
.tran 2p 27n
.control
run
meas tran tin_r when v(inp)=v(inn) rise=2
meas tran tin_f when v(inp)=v(inn) fall=2
meas tran tout_r when v(out)={vdd/2} rise=2
meas tran tout_f when v(out)={vdd/2} fall=2
meas tran toutb_r when v(outb)={vdd/2} rise=2
meas tran toutb_f when v(outb)={vdd/2} fall=2
meas tran iavg avg i(vsup) from=12.5n to=25n
let dr = (tout_r - tin_r)*1e12
let df = (tout_f - tin_f)*1e12
let dbr = (toutb_r - tin_f)*1e12
let dbf = (toutb_f - tin_r)*1e12
let pw = -iavg*{vdd}*1e6
meas tran tya_r when v(xdut.ya)={vdd/2} rise=2
meas tran tna_f when v(xdut.na)={vdd/2} fall=2
let dya=(tya_r-tin_r)*1e12
let dna=(tna_f-tin_r)*1e12
echo "rise_ps = $&dr"
echo "fall_ps = $&df"
echo "outb_rise_ps = $&dbr"
echo "outb_fall_ps = $&dbf"
echo "ya_ps = $&dya"
echo "na_ps = $&dna"
echo "power_uw = $&pw"
.endc
.end
