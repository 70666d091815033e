* lock_window: window length from the up and dn pulse widths that are flagged
.include header.spice
.include $ROOT/circuits/lock_window.spice

vdd vdd 0 {vdd}

* one compare every 10 ns, the detector output rises 80 ps after its edge and falls
* 150 ps to 600 ps after it, in 15 ps steps
vedge edgeideal 0 pwl(0.000n 0 10.000n 0 10.050n {vdd} 14.937n {vdd} 14.987n 0 20.000n 0
+ 20.050n {vdd} 24.937n {vdd} 24.987n 0 30.000n 0 30.050n {vdd} 35.000n {vdd}
+ 35.050n 0 40.000n 0 40.050n {vdd} 44.937n {vdd} 44.987n 0 50.000n 0
+ 50.050n {vdd} 54.937n {vdd} 54.987n 0 60.000n 0 60.050n {vdd} 65.000n {vdd}
+ 65.050n 0 70.000n 0 70.050n {vdd} 74.937n {vdd} 74.987n 0 80.000n 0
+ 80.050n {vdd} 84.937n {vdd} 84.987n 0 90.000n 0 90.050n {vdd} 95.000n {vdd}
+ 95.050n 0 100.000n 0 100.050n {vdd} 104.937n {vdd} 104.987n 0 110.000n 0
+ 110.050n {vdd} 114.937n {vdd} 114.987n 0 120.000n 0 120.050n {vdd} 125.000n {vdd}
+ 125.050n 0 130.000n 0 130.050n {vdd} 134.937n {vdd} 134.987n 0 140.000n 0
+ 140.050n {vdd} 144.937n {vdd} 144.987n 0 150.000n 0 150.050n {vdd} 155.000n {vdd}
+ 155.050n 0 160.000n 0 160.050n {vdd} 164.937n {vdd} 164.987n 0 170.000n 0
+ 170.050n {vdd} 174.937n {vdd} 174.987n 0 180.000n 0 180.050n {vdd} 185.000n {vdd}
+ 185.050n 0 190.000n 0 190.050n {vdd} 194.937n {vdd} 194.987n 0 200.000n 0
+ 200.050n {vdd} 204.937n {vdd} 204.987n 0 210.000n 0 210.050n {vdd} 215.000n {vdd}
+ 215.050n 0 220.000n 0 220.050n {vdd} 224.937n {vdd} 224.987n 0 230.000n 0
+ 230.050n {vdd} 234.937n {vdd} 234.987n 0 240.000n 0 240.050n {vdd} 245.000n {vdd}
+ 245.050n 0 250.000n 0 250.050n {vdd} 254.937n {vdd} 254.987n 0 260.000n 0
+ 260.050n {vdd} 264.937n {vdd} 264.987n 0 270.000n 0 270.050n {vdd} 275.000n {vdd}
+ 275.050n 0 280.000n 0 280.050n {vdd} 284.937n {vdd} 284.987n 0 290.000n 0
+ 290.050n {vdd} 294.937n {vdd} 294.987n 0 300.000n 0 300.050n {vdd} 305.000n {vdd}
+ 305.050n 0 310.000n 0 310.050n {vdd} 314.937n {vdd} 314.987n 0)
vpulse pulseideal 0 pwl(0.000n 0 10.080n 0 10.130n {vdd} 10.150n {vdd} 10.200n 0 20.080n 0
+ 20.130n {vdd} 20.165n {vdd} 20.215n 0 30.080n 0 30.130n {vdd} 30.180n {vdd}
+ 30.230n 0 40.080n 0 40.130n {vdd} 40.195n {vdd} 40.245n 0 50.080n 0
+ 50.130n {vdd} 50.210n {vdd} 50.260n 0 60.080n 0 60.130n {vdd} 60.225n {vdd}
+ 60.275n 0 70.080n 0 70.130n {vdd} 70.240n {vdd} 70.290n 0 80.080n 0
+ 80.130n {vdd} 80.255n {vdd} 80.305n 0 90.080n 0 90.130n {vdd} 90.270n {vdd}
+ 90.320n 0 100.080n 0 100.130n {vdd} 100.285n {vdd} 100.335n 0 110.080n 0
+ 110.130n {vdd} 110.300n {vdd} 110.350n 0 120.080n 0 120.130n {vdd} 120.315n {vdd}
+ 120.365n 0 130.080n 0 130.130n {vdd} 130.330n {vdd} 130.380n 0 140.080n 0
+ 140.130n {vdd} 140.345n {vdd} 140.395n 0 150.080n 0 150.130n {vdd} 150.360n {vdd}
+ 150.410n 0 160.080n 0 160.130n {vdd} 160.375n {vdd} 160.425n 0 170.080n 0
+ 170.130n {vdd} 170.390n {vdd} 170.440n 0 180.080n 0 180.130n {vdd} 180.405n {vdd}
+ 180.455n 0 190.080n 0 190.130n {vdd} 190.420n {vdd} 190.470n 0 200.080n 0
+ 200.130n {vdd} 200.435n {vdd} 200.485n 0 210.080n 0 210.130n {vdd} 210.450n {vdd}
+ 210.500n 0 220.080n 0 220.130n {vdd} 220.465n {vdd} 220.515n 0 230.080n 0
+ 230.130n {vdd} 230.480n {vdd} 230.530n 0 240.080n 0 240.130n {vdd} 240.495n {vdd}
+ 240.545n 0 250.080n 0 250.130n {vdd} 250.510n {vdd} 250.560n 0 260.080n 0
+ 260.130n {vdd} 260.525n {vdd} 260.575n 0 270.080n 0 270.130n {vdd} 270.540n {vdd}
+ 270.590n 0 280.080n 0 280.130n {vdd} 280.555n {vdd} 280.605n 0 290.080n 0
+ 290.130n {vdd} 290.570n {vdd} 290.620n 0 300.080n 0 300.130n {vdd} 300.585n {vdd}
+ 300.635n 0 310.080n 0 310.130n {vdd} 310.600n {vdd} 310.650n 0)
redge edgeideal edge 1k
rpulse pulseideal pulse 1k
cedge edge 0 5f
cpulse pulse 0 5f

* converter and detector stand-ins
.subckt driver vdd in out
xp1 inb in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn1 inb in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp2 out inb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xn2 out inb 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends driver
xda vdd edge a driver
xdb vdd edge b driver
xdu vdd pulse up driver
xdd vdd pulse dn driver
ca a 0 10f
cb b 0 10f
cu up 0 5f
cd dn 0 5f

xdut vdd 0 a b up dn early late lock_window

* synchroniser loads
xlp1 lateb late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xln1 lateb late 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlp2 earlyb early vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xln2 earlyb early 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.tran 5p 320n

.control
run
let half = 0.5*v(vdd)[0]
* each compare: pulse width from the edge to the end of up, the flags 9 ns later,
* and how far a flag moves between compares
let k = 0
let late_window = 0
let early_window = 0
let late_ok = 1
let early_ok = 1
let flagged_late = 0
let flagged_early = 0
let hold_span = 0
while k < 31
  let t0 = 9.5e-9 + k*10e-9
  let t1 = t0 + 1.5e-9
  let t2 = t0 + 9e-9
  meas tran width trig v(a) val=$&half rise=1 from=$&t0 targ v(up) val=$&half fall=1 from=$&t0
  meas tran late_now find v(late) at=$&t2
  meas tran early_now find v(early) at=$&t2
  let t3 = t0 + 10.4e-9
  meas tran late_max max v(late) from=$&t1 to=$&t3
  meas tran late_min min v(late) from=$&t1 to=$&t3
  meas tran early_max max v(early) from=$&t1 to=$&t3
  meas tran early_min min v(early) from=$&t1 to=$&t3
  let hold_span = max(hold_span, max(late_max - late_min, early_max - early_min))
  if late_now gt half
    if flagged_late eq 0
      let late_window = width
    end
    let flagged_late = 1
  else
    if flagged_late eq 1
      let late_ok = 0
    end
  end
  if early_now gt half
    if flagged_early eq 0
      let early_window = width
    end
    let flagged_early = 1
  else
    if flagged_early eq 1
      let early_ok = 0
    end
  end
  let k = k + 1
end
let late_window_ps = 1e12*late_window
let early_window_ps = 1e12*early_window
echo "late_flagged = $&flagged_late"
echo "early_flagged = $&flagged_early"
echo "late_window_ps = $&late_window_ps"
echo "early_window_ps = $&early_window_ps"
echo "flag_hold_span_v = $&hold_span"
echo "late_monotonic = $&late_ok"
echo "early_monotonic = $&early_ok"
quit
.endc
.end
