stage delay table against band and control voltage
.include header.spice
.include $ROOT/build/extracted/delay_cell.spice
.include $ROOT/build/extracted/band_load.spice
.include $ROOT/circuits/replica_bias.spice
.include $ROOT/benches/blocks/line_netlist.sp
.include $ROOT/benches/blocks/tail_copy.sp


.subckt bench_inv y a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_inv

* supplies, the line and its bias on their own
vdd vdd 0 {vdd}
vline vdl 0 {vdd}

* control voltage through a filter-like source impedance
vcset vcsrc 0 0.8
xrc vcsrc vctrl 0 sky130_fd_pr__res_xhigh_po_0p35 l=2
xcp vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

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

xbias vdl 0 en vctrl vbp vbn replica_bias

.option klu

.control
save all
op
let vddv = v(vdd)
set vdd = "$&vddv"
echo "table band vctrl_v d_ns itail_ua"
set k = 0
while $k < 8
  let bit2 = floor($k/4)
  let bit1 = floor(($k - 4*bit2)/2)
  let bit0 = $k - 4*bit2 - 2*bit1
  let vb = bit0*$vdd
  alter vb0 dc = $&vb
  let vb = bit1*$vdd
  alter vb1 dc = $&vb
  let vb = bit2*$vdd
  alter vb2 dc = $&vb
  set dest = 0.25e-9
  foreach vc 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3
    alter vcset dc = $vc
    let dest = $dest*1.2
    set dest = "$&dest"
    set tries = 0
    set dd = -1
    while $tries < 3
      let hp = 13*$dest + 1e-9
      let tstep = $dest/10
      let tstop = 2*hp + 1e-9
      alter @vin[pulse] = [ 0 $vdd 1n 50p 50p $&hp $&tstop ]
      tran $&tstep $&tstop
      let d1 = v(ph1p) - v(ph1n)
      let d10 = v(ph10p) - v(ph10n)
      let t1r = -1
      let t10r = -1
      let t1f = -1
      let t10f = -1
      meas tran t1r when d1=0 rise=1
      meas tran t10r when d10=0 rise=1
      meas tran t1f when d1=0 fall=1
      meas tran t10f when d10=0 fall=1
      if t10f > 0 & t10r > 0
        let dd = ((t10r - t1r) + (t10f - t1f))/18
        set dd = "$&dd"
        set dest = "$&dd"
        set tries = 3
      else
        let dest = $dest*3
        set dest = "$&dest"
        let next = $tries + 1
        set tries = "$&next"
      end
    end
    let itail = -i(etcopy)[0]*1e6
    let dns = $dd*1e9
    echo "table $k $vc $&dns $&itail"
  end
  let next = $k + 1
  set k = "$&next"
end
.endc
.end
