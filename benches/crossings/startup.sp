replica bias start-up: vbn from enable to within 20 mV of its enabled operating point
.include header.spice
.include cells.spice

.subckt bench_inv y a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_inv

vdd vdd 0 {vdd}
vline vdl 0 {vdd}

vcset vcsrc 0 0.8
xrc vcsrc vctrl 0 sky130_fd_pr__res_high_po_0p69 l=0.3

* enable through an inverter pair
ven enin 0 pwl(0 0 1n 0 1.05n {vdd})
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

* the control voltages of the replica testbench; the window runs to 45 ns, about twice the
* budget, so that a late start-up is seen to end
set worst = -1
set ended = 1
foreach vc 0.45 0.65 0.85
  alter vcset dc = $vc
  alter @ven[pwl] = [ 0 $vdd 1 $vdd ]
  op
  let vbnon = v(vbn)
  set vbnon = "$&vbnon"
  alter @ven[pwl] = [ 0 0 1n 0 1.05n $vdd ]
  tran 10p 45n
  let err = abs(v(vbn) - $vbnon)
  let tsu = -1
  let tail = 1
  meas tran tsu when err=0.02 fall=last from=1n to=45n
  meas tran tail max err from=40n to=45n
  let startup = (tsu - 1e-9)*1e9
  echo "startup_ns_$vc = $&startup"
  if tsu < 1n | tail >= 0.02
    set ended = 0
  end
  if startup > $worst
    set worst = "$&startup"
  end
end
if $ended > 0
  echo "replica_startup_ns = $worst"
end
.endc
.end
