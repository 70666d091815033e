Output path bench: ten line-like phases through the converters, edge detectors, combiner and clock buffer
.include header.spice
.include $ROOT/circuits/phase_conv.spice
.include $ROOT/circuits/edge_det.spice
.include $ROOT/circuits/pulse_comb.spice
.include $ROOT/circuits/clk_buf.spice

.param d=625p vc=0.8 edge=150p
.param period={20*d}

* one supply a group, so each group's power is read on its own
vconv vddc 0 {vdd}
vedge vdde 0 {vdd}
vbuf vddb 0 {vdd}
vaux vdda 0 {vdd}

* tap load: about 5 fF of gate, the launcher, detector or dummy on every converter output
.subckt tap_load vdd vss in
xn vss in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp vdd in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tap_load

* line-like phases
* each side swings from vdd down to vc through a kit resistor into the node capacitance, which
* gives edges of about 200 ps; phase k rises at k*d and falls half a period later

vsp1 sp1 0 pulse({vc} {vdd} {1*d} {edge} {edge} {period/2-edge} {period})
vsn1 sn1 0 pulse({vdd} {vc} {1*d} {edge} {edge} {period/2-edge} {period})
xrp1 sp1 ip1 0 sky130_fd_pr__res_high_po_0p35 l=2
xrn1 sn1 in1 0 sky130_fd_pr__res_high_po_0p35 l=2
xcp1 ip1 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn1 in1 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
vsp2 sp2 0 pulse({vc} {vdd} {2*d} {edge} {edge} {period/2-edge} {period})
vsn2 sn2 0 pulse({vdd} {vc} {2*d} {edge} {edge} {period/2-edge} {period})
xrp2 sp2 ip2 0 sky130_fd_pr__res_high_po_0p35 l=2
xrn2 sn2 in2 0 sky130_fd_pr__res_high_po_0p35 l=2
xcp2 ip2 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn2 in2 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
vsp3 sp3 0 pulse({vc} {vdd} {3*d} {edge} {edge} {period/2-edge} {period})
vsn3 sn3 0 pulse({vdd} {vc} {3*d} {edge} {edge} {period/2-edge} {period})
xrp3 sp3 ip3 0 sky130_fd_pr__res_high_po_0p35 l=2
xrn3 sn3 in3 0 sky130_fd_pr__res_high_po_0p35 l=2
xcp3 ip3 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn3 in3 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
vsp4 sp4 0 pulse({vc} {vdd} {4*d} {edge} {edge} {period/2-edge} {period})
vsn4 sn4 0 pulse({vdd} {vc} {4*d} {edge} {edge} {period/2-edge} {period})
xrp4 sp4 ip4 0 sky130_fd_pr__res_high_po_0p35 l=2
xrn4 sn4 in4 0 sky130_fd_pr__res_high_po_0p35 l=2
xcp4 ip4 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn4 in4 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
vsp5 sp5 0 pulse({vc} {vdd} {5*d} {edge} {edge} {period/2-edge} {period})
vsn5 sn5 0 pulse({vdd} {vc} {5*d} {edge} {edge} {period/2-edge} {period})
xrp5 sp5 ip5 0 sky130_fd_pr__res_high_po_0p35 l=2
xrn5 sn5 in5 0 sky130_fd_pr__res_high_po_0p35 l=2
xcp5 ip5 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn5 in5 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
vsp6 sp6 0 pulse({vc} {vdd} {6*d} {edge} {edge} {period/2-edge} {period})
vsn6 sn6 0 pulse({vdd} {vc} {6*d} {edge} {edge} {period/2-edge} {period})
xrp6 sp6 ip6 0 sky130_fd_pr__res_high_po_0p35 l=2
xrn6 sn6 in6 0 sky130_fd_pr__res_high_po_0p35 l=2
xcp6 ip6 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn6 in6 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
vsp7 sp7 0 pulse({vc} {vdd} {7*d} {edge} {edge} {period/2-edge} {period})
vsn7 sn7 0 pulse({vdd} {vc} {7*d} {edge} {edge} {period/2-edge} {period})
xrp7 sp7 ip7 0 sky130_fd_pr__res_high_po_0p35 l=2
xrn7 sn7 in7 0 sky130_fd_pr__res_high_po_0p35 l=2
xcp7 ip7 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn7 in7 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
vsp8 sp8 0 pulse({vc} {vdd} {8*d} {edge} {edge} {period/2-edge} {period})
vsn8 sn8 0 pulse({vdd} {vc} {8*d} {edge} {edge} {period/2-edge} {period})
xrp8 sp8 ip8 0 sky130_fd_pr__res_high_po_0p35 l=2
xrn8 sn8 in8 0 sky130_fd_pr__res_high_po_0p35 l=2
xcp8 ip8 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn8 in8 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
vsp9 sp9 0 pulse({vc} {vdd} {9*d} {edge} {edge} {period/2-edge} {period})
vsn9 sn9 0 pulse({vdd} {vc} {9*d} {edge} {edge} {period/2-edge} {period})
xrp9 sp9 ip9 0 sky130_fd_pr__res_high_po_0p35 l=2
xrn9 sn9 in9 0 sky130_fd_pr__res_high_po_0p35 l=2
xcp9 ip9 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn9 in9 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
vsp10 sp10 0 pulse({vc} {vdd} {10*d} {edge} {edge} {period/2-edge} {period})
vsn10 sn10 0 pulse({vdd} {vc} {10*d} {edge} {edge} {period/2-edge} {period})
xrp10 sp10 ip10 0 sky130_fd_pr__res_high_po_0p35 l=2
xrn10 sn10 in10 0 sky130_fd_pr__res_high_po_0p35 l=2
xcp10 ip10 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn10 in10 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* converters with their taps
xconv1 vddc 0 ip1 in1 p1 p1b phase_conv
xtap1a vdda 0 p1 tap_load
xtap1b vdda 0 p1b tap_load
xconv2 vddc 0 ip2 in2 p2 p2b phase_conv
xtap2a vdda 0 p2 tap_load
xtap2b vdda 0 p2b tap_load
xconv3 vddc 0 ip3 in3 p3 p3b phase_conv
xtap3a vdda 0 p3 tap_load
xtap3b vdda 0 p3b tap_load
xconv4 vddc 0 ip4 in4 p4 p4b phase_conv
xtap4a vdda 0 p4 tap_load
xtap4b vdda 0 p4b tap_load
xconv5 vddc 0 ip5 in5 p5 p5b phase_conv
xtap5a vdda 0 p5 tap_load
xtap5b vdda 0 p5b tap_load
xconv6 vddc 0 ip6 in6 p6 p6b phase_conv
xtap6a vdda 0 p6 tap_load
xtap6b vdda 0 p6b tap_load
xconv7 vddc 0 ip7 in7 p7 p7b phase_conv
xtap7a vdda 0 p7 tap_load
xtap7b vdda 0 p7b tap_load
xconv8 vddc 0 ip8 in8 p8 p8b phase_conv
xtap8a vdda 0 p8 tap_load
xtap8b vdda 0 p8b tap_load
xconv9 vddc 0 ip9 in9 p9 p9b phase_conv
xtap9a vdda 0 p9 tap_load
xtap9b vdda 0 p9b tap_load
xconv10 vddc 0 ip10 in10 p10 p10b phase_conv
xtap10a vdda 0 p10 tap_load
xtap10b vdda 0 p10b tap_load

* edge detectors: even phases set, odd phases reset
xedge1 vdde 0 p1 p1b r0 edge_det
xedge2 vdde 0 p2 p2b s0 edge_det
xedge3 vdde 0 p3 p3b r1 edge_det
xedge4 vdde 0 p4 p4b s1 edge_det
xedge5 vdde 0 p5 p5b r2 edge_det
xedge6 vdde 0 p6 p6b s2 edge_det
xedge7 vdde 0 p7 p7b r3 edge_det
xedge8 vdde 0 p8 p8b s3 edge_det
xedge9 vdde 0 p9 p9b r4 edge_det
xedge10 vdde 0 p10 p10b s4 edge_det

* combiner, clock buffer and tree load
xcomb vdde 0 s0 s1 s2 s3 s4 r0 r1 r2 r3 r4 comb combb pulse_comb
xtapc vdda 0 combb tap_load
xbuf vddb 0 comb clk_out clk_buf
* the tree load is the stated 0.3 pF, taken as it is stated
ctree clk_out 0 0.3p

.tran {d/25} {3*period+3n}

.control
run
meas tran vsupply find v(vddc) at=1n
let vh = vsupply/2
let v20 = vsupply*0.2
let v80 = vsupply*0.8

* window: the third reference period
meas tran ta when v(sp1)=v(sn1) rise=1
meas tran tb when v(sp1)=v(sn1) rise=2
let per = tb - ta
let t0 = 2*per
let t1 = 3*per

* converters: delay from the input crossing to the rising edge of out, or of outb, at vdd/2
* only rising edges are timed downstream, so the falling edges are not measured
let mism = 0
let msigned = 0
let dmax = 0
let dmin = 1
let pwmin = 1
let pwmax = 0
let pmis = 0
let k = 1
while k <= 10
  set kk = "$&k"
  meas tran xr when v(ip$kk)=v(in$kk) rise=1 td=$&t0
  meas tran xf when v(ip$kk)=v(in$kk) fall=1 td=$&t0
  meas tran orr when v(p$kk)=$&vh rise=1 td=$&xr
  set bnode = "p{$kk}b"
  meas tran off when v($bnode)=$&vh rise=1 td=$&xf
  let dr = orr - xr
  let df = off - xf
  if abs(dr - df) > mism
    let mism = abs(dr - df)
    let msigned = dr - df
  end
  if dr > dmax
    let dmax = dr
  end
  if df > dmax
    let dmax = df
  end
  if dr < dmin
    let dmin = dr
  end
  if df < dmin
    let dmin = df
  end
  if k % 2 = 0
    let j = k/2 - 1
    set pnode = "s$&j"
  else
    let j = (k - 1)/2
    set pnode = "r$&j"
  end
  meas tran pr1 when v($pnode)=$&vh rise=1 td=$&orr
  meas tran pf1 when v($pnode)=$&vh fall=1 td=$&pr1
  meas tran pr2 when v($pnode)=$&vh rise=1 td=$&off
  meas tran pf2 when v($pnode)=$&vh fall=1 td=$&pr2
  let w1 = pf1 - pr1
  let w2 = pf2 - pr2
  let pd1 = pr1 - orr
  let pd2 = pr2 - off
  if abs(pd1 - pd2) > pmis
    let pmis = abs(pd1 - pd2)
  end
  if w1 < pwmin
    let pwmin = w1
  end
  if w2 < pwmin
    let pwmin = w2
  end
  if w1 > pwmax
    let pwmax = w1
  end
  if w2 > pwmax
    let pwmax = w2
  end
  let k = k + 1
end

* output periods and duty cycle over one reference period
let n = 1
let perr = 0
let dutymin = 1
let dutymax = 0
meas tran te when v(clk_out)=$&vh rise=1 td=$&t0
let tprev = te
while n <= 10
  meas tran tfall when v(clk_out)=$&vh fall=1 td=$&tprev
  meas tran tnext when v(clk_out)=$&vh rise=1 td=$&tfall
  let p = tnext - tprev
  let duty = (tfall - tprev)/p
  if abs(p - per/10) > perr
    let perr = abs(p - per/10)
  end
  if duty < dutymin
    let dutymin = duty
  end
  if duty > dutymax
    let dutymax = duty
  end
  let tprev = tnext
  let n = n + 1
end

* clk_out edges, 20 to 80 %
meas tran r20 when v(clk_out)=$&v20 rise=1 td=$&t0
meas tran r80 when v(clk_out)=$&v80 rise=1 td=$&r20
meas tran f80 when v(clk_out)=$&v80 fall=1 td=$&t0
meas tran f20 when v(clk_out)=$&v20 fall=1 td=$&f80

* power of each group over the window
meas tran iconv avg i(vconv) from=$&t0 to=$&t1
meas tran iedge avg i(vedge) from=$&t0 to=$&t1
meas tran ibuf avg i(vbuf) from=$&t0 to=$&t1

let conv_mismatch_ps = mism*1e12
let conv_out_minus_outb_ps = msigned*1e12
let conv_delay_min_ps = dmin*1e12
let conv_delay_max_ps = dmax*1e12
let pulse_width_min_ps = pwmin*1e12
let pulse_width_max_ps = pwmax*1e12
let pulse_edge_mismatch_ps = pmis*1e12
let period_error_ps = perr*1e12
let duty_min_pct = dutymin*100
let duty_max_pct = dutymax*100
let rise_ps = (r80 - r20)*1e12
let fall_ps = (f20 - f80)*1e12
let conv_power_mw = -iconv*vsupply*1e3
let edge_comb_power_mw = -iedge*vsupply*1e3
let buf_power_mw = -ibuf*vsupply*1e3
echo "conv_mismatch_ps = $&conv_mismatch_ps"
echo "conv_out_minus_outb_ps = $&conv_out_minus_outb_ps"
echo "conv_delay_min_ps = $&conv_delay_min_ps"
echo "conv_delay_max_ps = $&conv_delay_max_ps"
echo "pulse_width_min_ps = $&pulse_width_min_ps"
echo "pulse_width_max_ps = $&pulse_width_max_ps"
echo "pulse_edge_mismatch_ps = $&pulse_edge_mismatch_ps"
echo "period_error_ps = $&period_error_ps"
echo "duty_min_pct = $&duty_min_pct"
echo "duty_max_pct = $&duty_max_pct"
echo "clk_rise_ps = $&rise_ps"
echo "clk_fall_ps = $&fall_ps"
echo "conv_power_mw = $&conv_power_mw"
echo "edge_comb_power_mw = $&edge_comb_power_mw"
echo "buf_power_mw = $&buf_power_mw"
.endc
.end
