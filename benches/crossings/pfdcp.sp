detector, pump and sampled filter: static phase error and reset pulse at two held control voltages
.include header.spice
.include cells.spice
.include points.spice

.subckt drive vdd vss in out
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends drive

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

* reference, a and b at 80 mhz, as in the detector and pump testbench: a narrow first a with b
* 2.5 ns behind it arms the detector, b is on a for three cycles and the third is measured, then b
* is 3 ns late and 3 ns early for the pump currents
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

vs1 vs1 0 {vs_first}
vs2 vs2 0 {vs_second}
x1 vdd 0 refin ain bin rst vbn vs1 vc1 idle1 a1 b1 up1 dn1 sh1 slice
x2 vdd 0 refin ain bin rst vbn vs2 vc2 idle2 a2 b2 up2 dn2 sh2 slice
.ic v(vc1)={vs_first} v(vc2)={vs_second}

* A 10 ps step and klu give the static errors of the 5 ps step within 0.2 ps in half the time.
.option klu
.tran 10p 66n

.control
run
let half = v(vdd)[0]/2
set worst = 0
set reset = 0
set measured = 0
foreach k 1 2
  let q = 0
  let iu = 0
  let id = 0
  let ta = -1
  let tb = -1
  let u1 = -1
  let u2 = -1
  let d1 = -1
  let d2 = -1
  meas tran q integ i(vs$k) from=39.5n to=52n
  meas tran iu avg i(vs$k) from=53.8n to=55.5n
  meas tran id avg i(vs$k) from=63.3n to=65n
  meas tran ta when v(a$k)=$&half rise=4
  meas tran tb when v(b$k)=$&half rise=4
  meas tran u1 when v(up$k)=$&half rise=1 from=39.5n
  meas tran u2 when v(up$k)=$&half fall=1 from=39.5n
  meas tran d1 when v(dn$k)=$&half rise=1 from=39.5n
  meas tran d2 when v(dn$k)=$&half fall=1 from=39.5n
  let iup = -iu
  let idn = id
  if q > 0
    let ieff = iup
  else
    let ieff = idn
  end
  if ieff > 1e-6 & ta > 39.5n & tb > 39.5n & u2 > u1 & d2 > d1 & u1 > 39.5n & d1 > 39.5n
    let err = (q/ieff + tb - ta)*1e12
    let pulse = max(u2 - u1, d2 - d1)*1e12
    echo "error_ps_$k = $&err"
    echo "reset_ps_$k = $&pulse"
    if abs(err) > abs($worst)
      set worst = "$&err"
    end
    if pulse > $reset
      set reset = "$&pulse"
    end
    let next = $measured + 1
    set measured = "$&next"
  end
end
if $measured = 2
  echo "pfdcp_static_error_ps = $worst"
  echo "pfd_reset_max_ps = $reset"
end
.endc
.end
