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
.subckt slice vdd vss refin ain bin rst vbn vs vctrl a b up dn share
xdref vdd vss refin ref drive
xda vdd vss ain a drive
xdb vdd vss bin b drive
xpfd vdd vss a b rst up upb dn dnb pfd
xcp vdd vss vdd up upb dn dnb vbn vss vss vss vs idle charge_pump
xbuf vdd vss vs idle ugb
xsg vdd vss ref up dn share shareb share_gen
xlf vdd vss vs vctrl share shareb vss vss loop_filter
.ends slice

vdd vdd 0 {vdd}

* stage bias stand-in: the delay cell's tail device at its 800 mhz current
itail vdd vbn 250u
xtail vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=13.16 ps=26.32

* reference, a and b at 80 mhz: b on a for five cycles, then 3 ns late, then 3 ns early
vref refin 0 pulse(0 {vdd} 2n 50p 50p 6.2n 12.5n)
va ain 0 pulse(0 {vdd} 3n 50p 50p 6.2n 12.5n)
vb bin 0 pwl(0 0 3n 0 3.05n {vdd} 8n {vdd} 8.05n 0
+ 15.5n 0 15.55n {vdd} 20.5n {vdd} 20.55n 0
+ 28n 0 28.05n {vdd} 33n {vdd} 33.05n 0
+ 40.5n 0 40.55n {vdd} 45.5n {vdd} 45.55n 0
+ 53n 0 53.05n {vdd} 58n {vdd} 58.05n 0
+ 68.5n 0 68.55n {vdd} 73.5n {vdd} 73.55n 0
+ 75n 0 75.05n {vdd} 80n {vdd})
vrst rstin 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
xdrst vdd 0 rstin rst drive

* control voltage held across the range
vs1 vs1 0 0.4
vs2 vs2 0 0.6
vs3 vs3 0 0.8
vs4 vs4 0 1.0
vs5 vs5 0 1.2
x1 vdd 0 refin ain bin rst vbn vs1 vc1 a1 b1 up1 dn1 sh1 slice
x2 vdd 0 refin ain bin rst vbn vs2 vc2 a2 b2 up2 dn2 sh2 slice
x3 vdd 0 refin ain bin rst vbn vs3 vc3 a3 b3 up3 dn3 sh3 slice
x4 vdd 0 refin ain bin rst vbn vs4 vc4 a4 b4 up4 dn4 sh4 slice
x5 vdd 0 refin ain bin rst vbn vs5 vc5 a5 b5 up5 dn5 sh5 slice
.ic v(vc1)=0.4 v(vc2)=0.6 v(vc3)=0.8 v(vc4)=1.0 v(vc5)=1.2

* arming from idle: a narrow, b 2.5 ns behind a, vs free
vaarm aarmin 0 pulse(0 {vdd} 3n 50p 50p 1.2n 12.5n)
vbarm barmin 0 pulse(0 {vdd} 5.5n 50p 50p 5n 12.5n)
x6 vdd 0 refin aarmin barmin rst vbn vs6 vc6 a6 b6 up6 dn6 sh6 slice
.ic v(vs6)=0.8 v(vc6)=0.8

.tran 5p 80n 0 20p

.control
run
let half = v(vdd)[0]/2
let tq1 = 52n
let tq2 = 64.5n
let worst = 0
let iupmin = 1
let iupmax = 0
foreach k 1 2 3 4 5
  meas tran q$k integ i(vs$k) from=$&tq1 to=$&tq2
  meas tran iu$k avg i(vs$k) from=66.3n to=68n
  meas tran id$k avg i(vs$k) from=75.8n to=77.5n
  meas tran ta$k when v(a$k)=$&half rise=5
  meas tran tb$k when v(b$k)=$&half rise=5
  let iup = -iu$k
  let idn = id$k
  if q$k > 0
    let ieff = iup
  else
    let ieff = idn
  end
  let err = (q$k/ieff + tb$k - ta$k)*1e12
  echo "vs_$k = $&v(vs$k)[0]"
  echo "iup_ua_$k = $&iup" 
  echo "idn_ua_$k = $&idn"
  echo "error_ps_$k = $&err"
  if abs(err) > abs(worst)
    let worst = err
  end
end
meas tran wup when v(up3)=$&half rise=5
meas tran wup2 when v(up3)=$&half fall=5
meas tran wdn when v(dn3)=$&half rise=5
meas tran wdn2 when v(dn3)=$&half fall=5
meas tran tref when v(x3.ref)=$&half rise=5
meas tran tsh when v(sh3)=$&half rise=3
meas tran tsh2 when v(sh3)=$&half fall=3
let reset_up_ps = (wup2 - wup)*1e12
let reset_dn_ps = (wdn2 - wdn)*1e12
let share_start_ns = (tsh - tref)*1e9
let share_width_ns = (tsh2 - tsh)*1e9
echo "static_error_ps = $&worst"
echo "reset_up_ps = $&reset_up_ps"
echo "reset_dn_ps = $&reset_dn_ps"
echo "share_start_ns = $&share_start_ns"
echo "share_width_ns = $&share_width_ns"
meas tran tdn6 when v(dn6)=$&half rise=1
meas tran tup6 when v(up6)=$&half rise=1
let arm_first_dn = tdn6 < tup6
let arm_dn_ns = (tup6 - tdn6)*1e9
echo "arm_first_dn = $&arm_first_dn"
echo "arm_dn_ns = $&arm_dn_ns"
wrdata tb.txt v(a3) v(b3) v(up3) v(dn3) v(sh3) v(x3.ref) i(vs3) v(vc3) v(x3.idle) v(up6) v(dn6) v(vs6)
.endc
.end
