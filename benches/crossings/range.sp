control range: the static levels of the line's dc sweep, without its delay runs
.include header.spice
.include cells.spice
.include $ROOT/benches/blocks/line_netlist.sp
.include $ROOT/benches/blocks/tail_copy.sp

.subckt bench_inv y a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_inv

vdd vdd 0 {vdd}
vline vdl 0 {vdd}

vcset vcsrc 0 0.8
xrc vcsrc vctrl 0 sky130_fd_pr__res_xhigh_po_0p35 l=2
xcp vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* every band bit set, so that no plate floats
ven enin 0 {vdd}
xen1 enb1 enin vdd 0 bench_inv
xen2 en enb1 vdd 0 bench_inv
vb0 b0in 0 {vdd}
vb1 b1in 0 {vdd}
vb2 b2in 0 {vdd}
xb01 b0b b0in vdd 0 bench_inv
xb02 b0 b0b vdd 0 bench_inv
xb11 b1b b1in vdd 0 bench_inv
xb12 b1 b1b vdd 0 bench_inv
xb21 b2b b2in vdd 0 bench_inv
xb22 b2 b2b vdd 0 bench_inv

vin vin 0 0
xrin vin vinr 0 sky130_fd_pr__res_high_po_0p35 l=3
xd1 s0n vinr vdd 0 bench_inv
xd2 s0p s0n vdd 0 bench_inv

xbias vdl 0 en vctrl vbp vbn replica_bias

.option klu

.control
* the rule of the line testbench: replica, stage low level and stage high level within 10 mV,
* and at the slow end a tail current of at least a quarter of its fast-end value
save all
dc vcset 0.3 1.3 0.025
let vcv = v(vctrl)
let erep = abs(v(xbias.rep) - vcv)
let elow = abs(v(ph5p) - vcv)
let ehigh = abs(v(vdd) - v(ph5n))
let itail = -i(etcopy)
let n = length(vcv)
let i = 0
let vlo = -1
let vhi = -1
while i < n
  if erep[i] <= 0.01 & elow[i] <= 0.01 & ehigh[i] <= 0.01
    if vlo < 0
      let vlo = vcv[i]
      let tlo = itail[i]
    end
    if itail[i] >= tlo/4
      let vhi = vcv[i]
    end
  end
  let i = i + 1
end
if vlo > 0
  echo "vctrl_min = $&vlo"
  echo "vctrl_max = $&vhi"
end
.endc
.end
