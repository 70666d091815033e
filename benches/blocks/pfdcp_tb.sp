pfdcp: detector, pump and sampled loop filter at fixed control voltages
.include header.spice
.include $ROOT/circuits/pfd.spice
.include $ROOT/circuits/charge_pump.spice
.include $ROOT/circuits/ugb.spice
.include $ROOT/circuits/share_gen.spice
.include $ROOT/circuits/loop_filter.spice

* cmos edge driver, the same for every clock input
.subckt drive vdd vss in out
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends drive

* one detector, pump and filter with its own drivers
.subckt slice vdd vss refin ain bin rst vbn vs vctrl idle a b up dn share
xdref vdd vss refin ref drive
xda vdd vss ain a drive
xdb vdd vss bin b drive
xpfd vdd vss a b rst up upb dn dnb pfd
xcp vdd vss vdd up upb dn dnb vbn vs idle charge_pump
xbuf vdd vss vs idle ugb
xsg vdd vss ref up dn share shareb share_gen
xlf vdd vss vs vctrl share shareb vss vss vss vss vss loop_filter
.ends slice

vdd vdd 0 {vdd}

* stage bias stand-in: the delay cell's tail device at its 800 mhz current
itail vdd vbn 250u
xtail vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=13.16 ps=26.32

* reference, a and b at 80 mhz. the first a is narrow and b trails it by 2.5 ns to check the arming,
* then b is on a for three cycles, 3 ns late in the fifth and 3 ns early in the sixth
vref refin 0 pulse(0 {vdd} 2n 50p 50p 6.2n 12.5n)
va ain 0 pwl(0 0 3n 0 3.05n {vdd} 4.2n {vdd} 4.25n 0
+ 15.5n 0 15.55n {vdd} 21.7n {vdd} 21.75n 0
+ 28n 0 28.05n {vdd} 34.2n {vdd} 34.25n 0
+ 40.5n 0 40.55n {vdd} 46.7n {vdd} 46.75n 0
+ 53n 0 53.05n {vdd} 59.2n {vdd} 59.25n 0
+ 65.5n 0 65.55n {vdd})
vb bin 0 pwl(0 0 5.5n 0 5.55n {vdd} 10.5n {vdd} 10.55n 0
+ 15.5n 0 15.55n {vdd} 20.5n {vdd} 20.55n 0
+ 28n 0 28.05n {vdd} 33n {vdd} 33.05n 0
+ 40.5n 0 40.55n {vdd} 45.5n {vdd} 45.55n 0
+ 56n 0 56.05n {vdd} 61n {vdd} 61.05n 0
+ 62.5n 0 62.55n {vdd})
vrst rstin 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
xdrst vdd 0 rstin rst drive

* control voltage held across the range
vs1 vs1 0 0.4
vs2 vs2 0 0.8
vs3 vs3 0 1.2
x1 vdd 0 refin ain bin rst vbn vs1 vc1 idle1 a1 b1 up1 dn1 sh1 slice
x2 vdd 0 refin ain bin rst vbn vs2 vc2 idle2 a2 b2 up2 dn2 sh2 slice
x3 vdd 0 refin ain bin rst vbn vs3 vc3 idle3 a3 b3 up3 dn3 sh3 slice
.ic v(vc1)=0.4 v(vc2)=0.8 v(vc3)=1.2

.tran 5p 66n

.control
run
let half = v(vdd)[0]/2
let worst = 0
foreach k 1 2 3
  meas tran q$k integ i(vs$k) from=39.5n to=52n
  meas tran iu$k avg i(vs$k) from=53.8n to=55.5n
  meas tran id$k avg i(vs$k) from=63.3n to=65n
  meas tran ta$k when v(a$k)=$&half rise=4
  meas tran tb$k when v(b$k)=$&half rise=4
  meas tran off$k avg v(idle$k) from=39.5n to=52n
  let iup = -iu$k
  let idn = id$k
  if q$k > 0
    let ieff = iup
  else
    let ieff = idn
  end
  let err = (q$k/ieff + tb$k - ta$k)*1e12
  let iup_ua = iup*1e6
  let idn_ua = idn*1e6
  let q_fc = q$k*1e15
  let skew_ps = (tb$k - ta$k)*1e12
  let idle_mv = (off$k - v(vs$k)[0])*1e3
  echo "iup_ua_$k = $&iup_ua"
  echo "idn_ua_$k = $&idn_ua"
  echo "error_ps_$k = $&err"
  echo "q_fc_$k = $&q_fc"
  echo "skew_ps_$k = $&skew_ps"
  echo "idle_mv_$k = $&idle_mv"
  if abs(err) > abs(worst)
    let worst = err
  end
end
meas tran tu1 when v(up2)=$&half rise=1 from=39.5n
meas tran tu2 when v(up2)=$&half fall=1 from=39.5n
meas tran td1 when v(dn2)=$&half rise=1 from=39.5n
meas tran td2 when v(dn2)=$&half fall=1 from=39.5n
meas tran tref when v(x2.ref)=$&half rise=1 from=39n
meas tran tsh1 when v(sh2)=$&half rise=1 from=39.5n
meas tran tsh2 when v(sh2)=$&half fall=1 from=39.5n
meas tran tdn0 when v(dn2)=$&half rise=1
meas tran tup0 when v(up2)=$&half rise=1
let reset_up_ps = (tu2 - tu1)*1e12
let reset_dn_ps = (td2 - td1)*1e12
let share_start_ns = (tsh1 - tref)*1e9
let share_width_ns = (tsh2 - tsh1)*1e9
let arm_lead_ns = (tup0 - tdn0)*1e9
echo "static_error_ps = $&worst"
echo "reset_up_ps = $&reset_up_ps"
echo "reset_dn_ps = $&reset_dn_ps"
echo "share_start_ns = $&share_start_ns"
echo "share_width_ns = $&share_width_ns"
echo "arm_lead_ns = $&arm_lead_ns"
wrdata tb.txt v(a2) v(b2) v(up2) v(dn2) v(sh2) v(x2.ref) i(vs2) v(vc2) v(idle2)
.endc
.end
