* launcher: set delay, reset path, recovery from x and every phase high, harmonic flag
.include header.spice
.include $ROOT/circuits/ref_buf.spice
.include $ROOT/circuits/launcher.spice

.param period=12.5n
vdd vdd 0 {vdd}

* reference at 80 MHz through the reference buffer, first rising edge at 12.5 ns
vsrc src 0 pulse(0 {vdd} {period} 100p 100p {period/2-100p} {period})

* rst held for 10 ns from 0.5 ns, long enough to empty either line
vrst rstsrc 0 pwl(0 0 0.5n 0 0.6n {vdd} 10n {vdd} 10.1n 0)
xrp1 rstb1 rstsrc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrn1 rstb1 rstsrc 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrp2 rst rstb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xrn2 rst rstb1 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* line stand-in: an lc ladder per tap, driven and received by inverters
* delays are from x rising to the tap, so lock puts ph10 at half a period
.subckt section in out step=100p
lsec in out {10k*step}
csec out 0 {step/10k}
.ends section
.subckt eight in out step=100p
x1 in n1 section step={step}
x2 n1 n2 section step={step}
x3 n2 n3 section step={step}
x4 n3 n4 section step={step}
x5 n4 n5 section step={step}
x6 n5 n6 section step={step}
x7 n6 n7 section step={step}
x8 n7 out section step={step}
.ends eight
.subckt tap vdd in out delay=1n
* ladder driven through its own impedance, so the first arrival is a full step
xp1 inb in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xn1 inb in 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
rs inb near 9k
xl1 near m1 eight step={(delay-300p)/40}
xl2 m1 m2 eight step={(delay-300p)/40}
xl3 m2 m3 eight step={(delay-300p)/40}
xl4 m3 m4 eight step={(delay-300p)/40}
xl5 m4 far eight step={(delay-300p)/40}
xp2 farb far vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn2 farb far 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp4 fb2 farb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn4 fb2 farb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* converter output stage
xp3 out fb2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xn3 out fb2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
.ends tap

* one launcher with the line at half a period (lock), one at 0.75 of a period (harmonic)
xbuf1 vdd 0 src ref1 ref_buf
cref1 ref1 0 20f
xdut1 vdd 0 ref1 ret1 ph5a rst x1 xb1 harmonic1 launcher
cx1 x1 0 10f
cxb1 xb1 0 10f
xret1 vdd x1 ret1 tap delay={0.45*period}
xph5a vdd x1 ph5a tap delay={0.25*period}

xbuf2 vdd 0 src ref2 ref_buf
cref2 ref2 0 20f
xdut2 vdd 0 ref2 ret2 ph5b rst x2 xb2 harmonic2 launcher
cx2 x2 0 10f
cxb2 xb2 0 10f
xret2 vdd x2 ret2 tap delay={0.675*period}
xph5b vdd x2 ph5b tap delay={0.375*period}

* flag loads
xhp1 h1b harmonic1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhn1 h1b harmonic1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhp2 h2b harmonic2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhn2 h2b harmonic2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* power-up state: x and every phase high
.ic v(x1)={vdd} v(xb1)=0 v(x2)={vdd} v(xb2)=0

.tran 2p 112.5n

.control
run
let half = 0.5*v(vdd)[0]

* recovery: x cleared by rst and held, then running
meas tran clear1 when v(x1)=$&half fall=1
meas tran clear2 when v(x2)=$&half fall=1
meas tran held1 max v(x1) from=3n to=10n
meas tran held2 max v(x2) from=3n to=10n
meas tran ret_low1 when v(ret1)=$&half fall=1
meas tran ret_low2 when v(ret2)=$&half fall=1

* fifth rising edge of ref from 62.5 ns on
meas tran set1 trig v(ref1) val=$&half rise=1 from=62n targ v(x1) val=$&half rise=1 from=62n
meas tran reset_x1 trig v(ret1) val=$&half rise=1 from=62n targ v(x1) val=$&half fall=1 from=62n
meas tran tret1 when v(ret1)=$&half rise=1 from=62n
meas tran tcross1 when v(x1)=v(xb1) fall=1 from=62n
meas tran skew1 trig v(x1) val=$&half fall=1 from=62n targ v(xb1) val=$&half rise=1 from=62n
meas tran reset_x2 trig v(ret2) val=$&half rise=1 from=62n targ v(x2) val=$&half fall=1 from=62n
meas tran tret2 when v(ret2)=$&half rise=1 from=62n
meas tran tcross2 when v(x2)=v(xb2) fall=1 from=62n
meas tran high1 trig v(x1) val=$&half rise=1 from=62n targ v(x1) val=$&half fall=1 from=62n

* harmonic over the last four reference edges
meas tran h1max max v(harmonic1) from=64n to=112n
meas tran h2min min v(harmonic2) from=64n to=112n

let reset_path_ps = 1e12*(tcross1 - tret1)
let reset_path_slow_line_ps = 1e12*(tcross2 - tret2)
let reset_x_ps = 1e12*reset_x1
let set_delay_ps = 1e12*set1
let skew_ps = 1e12*skew1
let x_high_ns = 1e9*high1
let clear_ps = 1e12*(clear1 - 0.55n)
let held_v = max(held1, held2)
let harmonic_lock = h1max/v(vdd)[0]
let harmonic_slow = h2min/v(vdd)[0]
echo "reset_path_ps = $&reset_path_ps"
echo "reset_path_slow_line_ps = $&reset_path_slow_line_ps"
echo "reset_x_ps = $&reset_x_ps"
echo "set_delay_ps = $&set_delay_ps"
echo "x_skew_ps = $&skew_ps"
echo "x_high_ns = $&x_high_ns"
echo "rst_clear_ps = $&clear_ps"
echo "x_held_v = $&held_v"
echo "harmonic_lock = $&harmonic_lock"
echo "harmonic_slow = $&harmonic_slow"
quit
.endc
.end
