replica bias: swing, step settling, start-up and enable
.include header.spice
.include $ROOT/build/extracted/delay_cell.spice
.include $ROOT/circuits/replica_bias.spice

.subckt bench_inv y a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_inv

vdd vdd 0 {vdd}
vline vdl 0 {vdd}

* control voltage with a fast 50 mv step from a stiff source, to see the replica alone
vcset vcsrc 0 pwl(0 0.8 5n 0.8 5.1n 0.85 15n 0.85 15.1n 0.8)
xrc vcsrc vctrl 0 sky130_fd_pr__res_high_po_0p69 l=0.3

* enable through an inverter pair
ven enin 0 pwl(0 0 1n 0 1.05n 1.8)
xen1 enb1 enin vdd 0 bench_inv
xen2 en enb1 vdd 0 bench_inv

xbias vdl 0 en vctrl vbp vbn replica_bias

* twelve line stages and the line's four decoupling plates as the load on vbn and vbp, inputs static
xs0 vdl 0 vdd 0 s0p s0n vbp vbn delay_cell
xs1 vdl 0 s0p s0n s1p s1n vbp vbn delay_cell
xs2 vdl 0 s1p s1n s2p s2n vbp vbn delay_cell
xs3 vdl 0 s2p s2n s3p s3n vbp vbn delay_cell
xs4 vdl 0 s3p s3n s4p s4n vbp vbn delay_cell
xs5 vdl 0 s4p s4n s5p s5n vbp vbn delay_cell
xs6 vdl 0 s5p s5n s6p s6n vbp vbn delay_cell
xs7 vdl 0 s6p s6n s7p s7n vbp vbn delay_cell
xs8 vdl 0 s7p s7n s8p s8n vbp vbn delay_cell
xs9 vdl 0 s8p s8n s9p s9n vbp vbn delay_cell
xs10 vdl 0 s9p s9n s10p s10n vbp vbn delay_cell
xs11 vdl 0 s10p s10n s11p s11n vbp vbn delay_cell
xdvbn1 vbn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xdvbn2 vbn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xdvbn3 vbn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xdvbn4 vbn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.option klu

.control
op
let vddv = v(vdd)
set vdd = "$&vddv"
let ioff = -i(vline)*1e6
echo "ioff_ua = $&ioff"
let vbnoff = v(vbn)
echo "vbn_off = $&vbnoff"

* swing held: replica error over the whole vctrl span, en high
alter ven dc = $vdd
alter @ven[pwl] = [ 0 $vdd 1 $vdd ]
dc vcset 0.3 1.3 0.05
let erep = (v(xbias.rep) - v(vctrl))*1e3
let elow = (v(s5n) - v(vctrl))*1e3
let i = 0
while i < length(erep)
  let vc = v(vctrl)[i]
  let e = erep[i]
  let el = elow[i]
  echo "swing vctrl $&vc rep_error_mv $&e line_low_error_mv $&el"
  let i = i + 1
end

* start-up at three control voltages, with the step at 50 ns so that a slow start-up ends inside
* the window, then step settling
alter @ven[pwl] = [ 0 0 1n 0 1.05n $vdd ]
foreach vc 0.45 0.65 0.85
  let vup = $vc + 0.05
  alter @vcset[pwl] = [ 0 $vc 50n $vc 50.1n $&vup 65n $&vup 65.1n $vc ]
  tran 5p 80n
  let vbnup = v(vbn)[length(v(vbn))-1]
  meas tran vbnstart find v(vbn) at=49.9n
  meas tran vbnhigh find v(vbn) at=64.9n
  let tol = abs(vbnhigh - vbnstart)*0.02
  let err = abs(v(vbn) - vbnhigh)
  let errdn = abs(v(vbn) - vbnstart)
  let errsu = abs(v(vbn) - vbnstart)
  meas tran tup when err=tol fall=last from=50n to=64.9n
  meas tran tdn when errdn=tol fall=last from=65n to=80n
  meas tran tsu when errsu=0.02 fall=last from=1n to=49.9n
  let direction = (vbnhigh - vbnstart)/abs(vbnhigh - vbnstart)
  let beyond = (v(vbn) - vbnhigh)*direction
  meas tran peakup max beyond from=50n to=65n
  meas tran ion avg i(vline) from=45n to=49n
  let settle_up = (tup - 50.05e-9)*1e9
  let settle_dn = (tdn - 65.05e-9)*1e9
  let startup = (tsu - 1e-9)*1e9
  let over = peakup/abs(vbnhigh - vbnstart)*100
  let ion = -ion*1e6
  echo "settle_up_ns_$vc = $&settle_up"
  echo "settle_dn_ns_$vc = $&settle_dn"
  echo "startup_ns_$vc = $&startup"
  echo "overshoot_pct_$vc = $&over"
  echo "line_current_ua_$vc = $&ion"
  echo "vbn_step_mv_$vc = " 
  let dv = (vbnhigh - vbnstart)*1e3
  print dv
end
.endc
.end
