charge_pump: up and down current against vs
.include header.spice
.include $ROOT/circuits/charge_pump.spice
.include $ROOT/circuits/ugb.spice

vdd vdd 0 {vdd}

* stage bias stand-in: the delay cell's tail device at its 800 mhz current
itail vdd vbn 250u
xtail vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=13.16 ps=26.32

* one pump per direction, each with its own idle buffer, vs through an ammeter
vsw vs 0 0.8
vmu0 vs vu0 0
vmd0 vs vd0 0
xu0 vdd 0 vdd vdd 0 0 vdd vbn vu0 iu0 charge_pump
xd0 vdd 0 vdd 0 vdd vdd 0 vbn vd0 id0 charge_pump
xbu0 vdd 0 vs iu0 ugb
xbd0 vdd 0 vs id0 ugb

.control
dc vsw 0.3 1.3 0.05
let up0 = i(vmu0)*1e6
let dn0 = -i(vmd0)*1e6
let mismatch0 = (dn0 - up0)/(dn0 + up0)*200
foreach v 0.3 0.4 0.6 0.8 1.0 1.2 1.3
  meas dc u0 find up0 at=$v
  meas dc d0 find dn0 at=$v
  let m0 = (d0 - u0)/(d0 + u0)*200
  echo "at $v v: up0 $&u0 dn0 $&d0 mismatch0 $&m0 pct"
end
.endc
.end
