charge_pump: up and down current against vs at band codes 0 and 7
.include header.spice
.include $ROOT/circuits/charge_pump.spice
.include $ROOT/circuits/ugb.spice

vdd vdd 0 {vdd}

* stage bias stand-in: the delay cell's tail device at its 800 mhz current
itail vdd vbn 250u
xtail vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=13.16 ps=26.32

* one pump per direction and code, each with its own idle buffer, vs through an ammeter
vsw vs 0 0.8
vmu0 vs vu0 0
vmd0 vs vd0 0
vmu7 vs vu7 0
vmd7 vs vd7 0
xu0 vdd 0 vdd vdd 0 0 vdd vbn 0 0 0 vu0 iu0 charge_pump
xd0 vdd 0 vdd 0 vdd vdd 0 vbn 0 0 0 vd0 id0 charge_pump
xu7 vdd 0 vdd vdd 0 0 vdd vbn vdd vdd vdd vu7 iu7 charge_pump
xd7 vdd 0 vdd 0 vdd vdd 0 vbn vdd vdd vdd vd7 id7 charge_pump
xbu0 vdd 0 vs iu0 ugb
xbd0 vdd 0 vs id0 ugb
xbu7 vdd 0 vs iu7 ugb
xbd7 vdd 0 vs id7 ugb

.control
dc vsw 0.3 1.3 0.05
let up0 = i(vmu0)*1e6
let dn0 = -i(vmd0)*1e6
let up7 = i(vmu7)*1e6
let dn7 = -i(vmd7)*1e6
let mismatch0 = (dn0 - up0)/(dn0 + up0)*200
let mismatch7 = (dn7 - up7)/(dn7 + up7)*200
foreach v 0.3 0.4 0.6 0.8 1.0 1.2 1.3
  meas dc u0 find up0 at=$v
  meas dc d0 find dn0 at=$v
  meas dc u7 find up7 at=$v
  meas dc d7 find dn7 at=$v
  let m0 = (d0 - u0)/(d0 + u0)*200
  let m7 = (d7 - u7)/(d7 + u7)*200
  echo "at $v v: up0 $&u0 dn0 $&d0 mismatch0 $&m0 pct, up7 $&u7 dn7 $&d7 mismatch7 $&m7 pct"
end
.endc
.end
