output path: clk_out rise into the tree load, ten line-like phases through converters, trims, detectors, combiner and buffer
.include header.spice
.include cells.spice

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

* spacing trims at mid-code, biased at the band mirror and clamp gate of the 800 MHz lock point at tt
vbt vbt 0 0.74
vclamp vclamp 0 1.46
xtrim1 vdde 0 p1 q1 vbt vclamp vdde 0 0 0 0 0 edge_trim
xtrim1b vdde 0 p1b q1b vbt vclamp vdde 0 0 0 0 0 edge_trim
xtrim2 vdde 0 p2 q2 vbt vclamp vdde 0 0 0 0 0 edge_trim
xtrim2b vdde 0 p2b q2b vbt vclamp vdde 0 0 0 0 0 edge_trim
xtrim3 vdde 0 p3 q3 vbt vclamp vdde 0 0 0 0 0 edge_trim
xtrim3b vdde 0 p3b q3b vbt vclamp vdde 0 0 0 0 0 edge_trim
xtrim4 vdde 0 p4 q4 vbt vclamp vdde 0 0 0 0 0 edge_trim
xtrim4b vdde 0 p4b q4b vbt vclamp vdde 0 0 0 0 0 edge_trim
xtrim5 vdde 0 p5 q5 vbt vclamp vdde 0 0 0 0 0 edge_trim
xtrim5b vdde 0 p5b q5b vbt vclamp vdde 0 0 0 0 0 edge_trim
xtrim6 vdde 0 p6 q6 vbt vclamp vdde 0 0 0 0 0 edge_trim
xtrim6b vdde 0 p6b q6b vbt vclamp vdde 0 0 0 0 0 edge_trim
xtrim7 vdde 0 p7 q7 vbt vclamp vdde 0 0 0 0 0 edge_trim
xtrim7b vdde 0 p7b q7b vbt vclamp vdde 0 0 0 0 0 edge_trim
xtrim8 vdde 0 p8 q8 vbt vclamp vdde 0 0 0 0 0 edge_trim
xtrim8b vdde 0 p8b q8b vbt vclamp vdde 0 0 0 0 0 edge_trim
xtrim9 vdde 0 p9 q9 vbt vclamp vdde 0 0 0 0 0 edge_trim
xtrim9b vdde 0 p9b q9b vbt vclamp vdde 0 0 0 0 0 edge_trim
xtrim10 vdde 0 p10 q10 vbt vclamp vdde 0 0 0 0 0 edge_trim
xtrim10b vdde 0 p10b q10b vbt vclamp vdde 0 0 0 0 0 edge_trim

* edge detectors: even phases set, odd phases reset
xedge1 vdde 0 q1 q1b r0 edge_det
xedge2 vdde 0 q2 q2b s0 edge_det
xedge3 vdde 0 q3 q3b r1 edge_det
xedge4 vdde 0 q4 q4b s1 edge_det
xedge5 vdde 0 q5 q5b r2 edge_det
xedge6 vdde 0 q6 q6b s2 edge_det
xedge7 vdde 0 q7 q7b r3 edge_det
xedge8 vdde 0 q8 q8b s3 edge_det
xedge9 vdde 0 q9 q9b r4 edge_det
xedge10 vdde 0 q10 q10b s4 edge_det

* combiner, clock buffer and tree load
xcomb vdde 0 s0 s1 s2 s3 s4 r0 r1 r2 r3 r4 comb combb pulse_comb
xtapc vdda 0 combb tap_load
xbuf vddb 0 comb clk_out clk_buf
* the tree load is the stated 0.3 pF, taken as it is stated
ctree clk_out 0 0.3p

.tran {d/25} {3*period+3n}

.control
run
let v20 = v(vddc)[0]*0.2
let v80 = v(vddc)[0]*0.8

* the third reference period, where the outpath testbench measures
let ta = -1
let tb = -1
meas tran ta when v(sp1)=v(sn1) rise=1
meas tran tb when v(sp1)=v(sn1) rise=2
let t0 = 2*(tb - ta)
let r20 = -1
let r80 = -1
meas tran r20 when v(clk_out)=$&v20 rise=1 td=$&t0
if r20 > t0
  meas tran r80 when v(clk_out)=$&v80 rise=1 td=$&r20
end
if r20 > t0 & r80 > r20
  let rise_ps = (r80 - r20)*1e12
  echo "outpath_clk_rise_ps = $&rise_ps"
end
.endc
.end
