delay line: delay sensitivity to vbp and vbn, each with the other held
.include header.spice
.include $ROOT/build/extracted/delay_cell.spice
.include $ROOT/build/extracted/band_load.spice
.include $ROOT/circuits/replica_bias.spice
.include $ROOT/benches/blocks/line_netlist.sp


.subckt bench_inv y a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_inv

* supplies, the line and its bias on their own
vdd vdd 0 {vdd}
vline vdl 0 {vdd}

* the replica sets the operating point on its own nodes, and the line is biased from
* sources through poly resistors so that vbp and vbn can be moved one at a time
vcset vctrl 0 0.8
vbpset vbpsrc 0 0.8
vbnset vbnsrc 0 0.8
xrbp vbpsrc vbp 0 sky130_fd_pr__res_high_po_0p69 l=0.3
xrbn vbnsrc vbn 0 sky130_fd_pr__res_high_po_0p69 l=0.3

* enable and band bits through inverter pairs
ven enin 0 {vdd}
xen1 enb1 enin vdd 0 bench_inv
xen2 en enb1 vdd 0 bench_inv
vb0 b0in 0 0
vb1 b1in 0 0
vb2 b2in 0 0
xb01 b0b b0in vdd 0 bench_inv
xb02 b0 b0b vdd 0 bench_inv
xb11 b1b b1in vdd 0 bench_inv
xb12 b1 b1b vdd 0 bench_inv
xb21 b2b b2in vdd 0 bench_inv
xb22 b2 b2b vdd 0 bench_inv

* input stage driven rail to rail
vin vin 0 pulse(0 1.8 1n 50p 50p 10n 40n)
xrin vin vinr 0 sky130_fd_pr__res_high_po_0p35 l=3
xd1 s0n vinr vdd 0 bench_inv
xd2 s0p s0n vdd 0 bench_inv

xbias vdl 0 en vctrl vbpr vbnr replica_bias

.option klu

.control
* band and vctrl of the 800 mhz point at tt_25C_1v80, from the line bench
set band = 1
set centre = 0.798
save all
op
let vddv = v(vdd)
set vdd = "$&vddv"
let bit2 = floor($band/4)
let bit1 = floor(($band - 4*bit2)/2)
let bit0 = $band - 4*bit2 - 2*bit1
let vb = bit0*$vdd
alter vb0 dc = $&vb
let vb = bit1*$vdd
alter vb1 dc = $&vb
let vb = bit2*$vdd
alter vb2 dc = $&vb
alter vcset dc = $centre
alter vbpset dc = $centre
op
let vbn0 = v(vbnr)
set vbn0 = "$&vbn0"
echo "vbn_800 = $vbn0"

set dest = 0.6e-9
foreach case 0 1 2
  alter vbpset dc = $centre
  alter vbnset dc = $vbn0
  if $case = 1
    let v = $centre + 0.01
    alter vbpset dc = $&v
  end
  if $case = 2
    let v = $vbn0 + 0.01
    alter vbnset dc = $&v
  end
  let hp = 13*$dest + 1e-9
  let tstep = $dest/10
  let tstop = 2*hp + 1e-9
  alter @vin[pulse] = [ 0 $vdd 1n 50p 50p $&hp $&tstop ]
  tran $&tstep $&tstop
  let d1 = v(ph1p) - v(ph1n)
  let d10 = v(ph10p) - v(ph10n)
  meas tran t1r when d1=0 rise=1
  meas tran t10r when d10=0 rise=1
  meas tran t1f when d1=0 fall=1
  meas tran t10f when d10=0 fall=1
  let dd = ((t10r - t1r) + (t10f - t1f))/18
  set d$case = "$&dd"
end
let sp = ($d1 - $d0)/0.01*1e12
let sn = ($d2 - $d0)/0.01*1e12
echo "d_800_ns = $d0"
echo "dd_dvbp_ps_per_v = $&sp"
echo "dd_dvbn_ps_per_v = $&sn"
.endc
.end
