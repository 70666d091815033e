* lock_window: flags against the phase error, driven through the detector with the pump attached
.include header.spice
.include $ROOT/circuits/pfd.spice
.include $ROOT/circuits/charge_pump.spice
.include $ROOT/circuits/ugb.spice
.include $ROOT/circuits/lock_window.spice

vdd vdd 0 {vdd}

* an arming compare at 3 ns, then one compare every 5 ns with a first by 0 to 500 ps in 25 ps
* steps, then b first by the same steps
va aideal 0 pwl(0 0 3n 0 3.05n {vdd} 5n {vdd} 5.05n 0
+8.000n 0 8.050n {vdd} 10.000n {vdd} 10.050n 0 13.000n 0 13.050n {vdd} 15.000n {vdd} 15.050n 0
+18.000n 0 18.050n {vdd} 20.000n {vdd} 20.050n 0 23.000n 0 23.050n {vdd} 25.000n {vdd} 25.050n 0
+28.000n 0 28.050n {vdd} 30.000n {vdd} 30.050n 0 33.000n 0 33.050n {vdd} 35.000n {vdd} 35.050n 0
+38.000n 0 38.050n {vdd} 40.000n {vdd} 40.050n 0 43.000n 0 43.050n {vdd} 45.000n {vdd} 45.050n 0
+48.000n 0 48.050n {vdd} 50.000n {vdd} 50.050n 0 53.000n 0 53.050n {vdd} 55.000n {vdd} 55.050n 0
+58.000n 0 58.050n {vdd} 60.000n {vdd} 60.050n 0 63.000n 0 63.050n {vdd} 65.000n {vdd} 65.050n 0
+68.000n 0 68.050n {vdd} 70.000n {vdd} 70.050n 0 73.000n 0 73.050n {vdd} 75.000n {vdd} 75.050n 0
+78.000n 0 78.050n {vdd} 80.000n {vdd} 80.050n 0 83.000n 0 83.050n {vdd} 85.000n {vdd} 85.050n 0
+88.000n 0 88.050n {vdd} 90.000n {vdd} 90.050n 0 93.000n 0 93.050n {vdd} 95.000n {vdd} 95.050n 0
+98.000n 0 98.050n {vdd} 100.000n {vdd} 100.050n 0
+103.000n 0 103.050n {vdd} 105.000n {vdd} 105.050n 0
+108.000n 0 108.050n {vdd} 110.000n {vdd} 110.050n 0
+113.000n 0 113.050n {vdd} 115.000n {vdd} 115.050n 0
+118.025n 0 118.075n {vdd} 120.025n {vdd} 120.075n 0
+123.050n 0 123.100n {vdd} 125.050n {vdd} 125.100n 0
+128.075n 0 128.125n {vdd} 130.075n {vdd} 130.125n 0
+133.100n 0 133.150n {vdd} 135.100n {vdd} 135.150n 0
+138.125n 0 138.175n {vdd} 140.125n {vdd} 140.175n 0
+143.150n 0 143.200n {vdd} 145.150n {vdd} 145.200n 0
+148.175n 0 148.225n {vdd} 150.175n {vdd} 150.225n 0
+153.200n 0 153.250n {vdd} 155.200n {vdd} 155.250n 0
+158.225n 0 158.275n {vdd} 160.225n {vdd} 160.275n 0
+163.250n 0 163.300n {vdd} 165.250n {vdd} 165.300n 0
+168.275n 0 168.325n {vdd} 170.275n {vdd} 170.325n 0
+173.300n 0 173.350n {vdd} 175.300n {vdd} 175.350n 0
+178.325n 0 178.375n {vdd} 180.325n {vdd} 180.375n 0
+183.350n 0 183.400n {vdd} 185.350n {vdd} 185.400n 0
+188.375n 0 188.425n {vdd} 190.375n {vdd} 190.425n 0
+193.400n 0 193.450n {vdd} 195.400n {vdd} 195.450n 0
+198.425n 0 198.475n {vdd} 200.425n {vdd} 200.475n 0
+203.450n 0 203.500n {vdd} 205.450n {vdd} 205.500n 0
+208.475n 0 208.525n {vdd} 210.475n {vdd} 210.525n 0
+213.500n 0 213.550n {vdd} 215.500n {vdd} 215.550n 0)
vb bideal 0 pwl(0 0 3n 0 3.05n {vdd} 5n {vdd} 5.05n 0
+8.000n 0 8.050n {vdd} 10.000n {vdd} 10.050n 0 13.025n 0 13.075n {vdd} 15.025n {vdd} 15.075n 0
+18.050n 0 18.100n {vdd} 20.050n {vdd} 20.100n 0 23.075n 0 23.125n {vdd} 25.075n {vdd} 25.125n 0
+28.100n 0 28.150n {vdd} 30.100n {vdd} 30.150n 0 33.125n 0 33.175n {vdd} 35.125n {vdd} 35.175n 0
+38.150n 0 38.200n {vdd} 40.150n {vdd} 40.200n 0 43.175n 0 43.225n {vdd} 45.175n {vdd} 45.225n 0
+48.200n 0 48.250n {vdd} 50.200n {vdd} 50.250n 0 53.225n 0 53.275n {vdd} 55.225n {vdd} 55.275n 0
+58.250n 0 58.300n {vdd} 60.250n {vdd} 60.300n 0 63.275n 0 63.325n {vdd} 65.275n {vdd} 65.325n 0
+68.300n 0 68.350n {vdd} 70.300n {vdd} 70.350n 0 73.325n 0 73.375n {vdd} 75.325n {vdd} 75.375n 0
+78.350n 0 78.400n {vdd} 80.350n {vdd} 80.400n 0 83.375n 0 83.425n {vdd} 85.375n {vdd} 85.425n 0
+88.400n 0 88.450n {vdd} 90.400n {vdd} 90.450n 0 93.425n 0 93.475n {vdd} 95.425n {vdd} 95.475n 0
+98.450n 0 98.500n {vdd} 100.450n {vdd} 100.500n 0
+103.475n 0 103.525n {vdd} 105.475n {vdd} 105.525n 0
+108.500n 0 108.550n {vdd} 110.500n {vdd} 110.550n 0
+113.000n 0 113.050n {vdd} 115.000n {vdd} 115.050n 0
+118.000n 0 118.050n {vdd} 120.000n {vdd} 120.050n 0
+123.000n 0 123.050n {vdd} 125.000n {vdd} 125.050n 0
+128.000n 0 128.050n {vdd} 130.000n {vdd} 130.050n 0
+133.000n 0 133.050n {vdd} 135.000n {vdd} 135.050n 0
+138.000n 0 138.050n {vdd} 140.000n {vdd} 140.050n 0
+143.000n 0 143.050n {vdd} 145.000n {vdd} 145.050n 0
+148.000n 0 148.050n {vdd} 150.000n {vdd} 150.050n 0
+153.000n 0 153.050n {vdd} 155.000n {vdd} 155.050n 0
+158.000n 0 158.050n {vdd} 160.000n {vdd} 160.050n 0
+163.000n 0 163.050n {vdd} 165.000n {vdd} 165.050n 0
+168.000n 0 168.050n {vdd} 170.000n {vdd} 170.050n 0
+173.000n 0 173.050n {vdd} 175.000n {vdd} 175.050n 0
+178.000n 0 178.050n {vdd} 180.000n {vdd} 180.050n 0
+183.000n 0 183.050n {vdd} 185.000n {vdd} 185.050n 0
+188.000n 0 188.050n {vdd} 190.000n {vdd} 190.050n 0
+193.000n 0 193.050n {vdd} 195.000n {vdd} 195.050n 0
+198.000n 0 198.050n {vdd} 200.000n {vdd} 200.050n 0
+203.000n 0 203.050n {vdd} 205.000n {vdd} 205.050n 0
+208.000n 0 208.050n {vdd} 210.000n {vdd} 210.050n 0
+213.000n 0 213.050n {vdd} 215.000n {vdd} 215.050n 0)
vrst rstideal 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
ra aideal ain 1k
rb bideal bin 1k
rr rstideal rstin 1k
cain ain 0 5f
cbin bin 0 5f
crin rstin 0 5f

.subckt driver vdd in out
xp1 inb in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 inb in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out inb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 out inb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends driver
xda vdd ain a driver
xdb vdd bin b driver
xdr vdd rstin rst driver
ca a 0 10f
cb b 0 10f

* detector and pump as in the loop, vs held inside every corner's control range
xpfd vdd 0 a b rst up upb dn dnb pfd
xcp vdd 0 0 up upb dn dnb 0 vs idle charge_pump
xbuf vdd 0 vs idle ugb
vvs vs 0 0.6
xdut vdd 0 a b up dn early late lock_window

* synchroniser loads
xlp1 lateb late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xln1 lateb late 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlp2 earlyb early vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xln2 earlyb early 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.option klu noopiter
.tran 10p 218n

.control
run
let half = 0.5*v(vdd)[0]

* detector and window timing at zero error
meas tran up_rise trig v(a) val=$&half rise=1 from=7.9n targ v(up) val=$&half rise=1 from=7.9n
meas tran up_end trig v(a) val=$&half rise=1 from=7.9n targ v(up) val=$&half fall=1 from=7.9n
meas tran ack_rise trig v(a) val=$&half rise=1 from=7.9n targ v(xdut.ack) val=$&half rise=1 from=7.9n
meas tran bck_rise trig v(b) val=$&half rise=1 from=7.9n targ v(xdut.bck) val=$&half rise=1 from=7.9n
let up_rise_ps = 1e12*up_rise
let up_end_ps = 1e12*up_end
let ack_ps = 1e12*ack_rise
let bck_ps = 1e12*bck_rise
let slack_ps = ack_ps - up_end_ps
echo "up_rise_ps = $&up_rise_ps"
echo "up_end_ps = $&up_end_ps"
echo "ack_ps = $&ack_ps"
echo "bck_ps = $&bck_ps"
echo "ack_after_up_end_ps = $&slack_ps"

* flags read just before the next compare; each side must be clear below its window and set above it
let steps = 21
let j = 0
let zero_flag = 0
let late_window = -1
let early_window = -1
let late_ok = 1
let early_ok = 1
let wrong_flag = 0
while j < 2*steps
  let at = (8 + 5*(j + 1) - 0.1)*1e-9
  meas tran late_now find v(late) at=$&at
  meas tran early_now find v(early) at=$&at
  let side = floor(j/steps)
  let e = 25*(j - side*steps)
  let set_now = late_now gt half
  let other = early_now gt half
  if side eq 1
    let set_now = early_now gt half
    let other = late_now gt half
  end
  echo "step $&side $&e $&set_now $&other"
  if other
    let wrong_flag = 1
  end
  if e eq 0
    if set_now
      let zero_flag = 1
    end
  end
  if side eq 0
    if set_now
      if late_window lt 0
        let late_window = e - 12.5
      end
    else
      if late_window ge 0
        let late_ok = 0
      end
    end
  else
    if set_now
      if early_window lt 0
        let early_window = e - 12.5
      end
    else
      if early_window ge 0
        let early_ok = 0
      end
    end
  end
  let j = j + 1
end
echo "zero_error_flag = $&zero_flag"
echo "wrong_side_flag = $&wrong_flag"
echo "late_window_ps = $&late_window"
echo "early_window_ps = $&early_window"
echo "late_monotonic = $&late_ok"
echo "early_monotonic = $&early_ok"
quit
.endc
.end
