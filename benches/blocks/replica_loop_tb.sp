replica_loop: replica bias loop with the whole line on vbn and vbp, loop gain, step response and supply current
.include header.spice
.include $ROOT/build/extracted/delay_cell.spice
.include $ROOT/build/extracted/band_load.spice
.include $ROOT/circuits/phase_conv.spice
.include $ROOT/circuits/replica_bias.spice
.include $ROOT/circuits/delay_line.spice

.subckt bench_inv y a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_inv

* bias and line, with the bias on its own supply ammeter
.subckt bench_copy vdd vcsrc
vsupply vdd vdda 0
xrc vcsrc vctrl 0 sky130_fd_pr__res_high_po_0p69 l=0.3
ven enin 0 {vdd}
xen1 enb1 enin vdd 0 bench_inv
xen2 en enb1 vdd 0 bench_inv
vbits bitin 0 0
xbit1 bitb bitin vdd 0 bench_inv
xbit2 bit bitb vdd 0 bench_inv
xx1 xb bit vdd 0 bench_inv
xx2 x xb vdd 0 bench_inv
xbias vdda 0 en vctrl vbp vbn replica_bias
xline vdd 0 x xb vbp vbn bit bit bit a ab
+ p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p1b p2b p3b p4b p5b p6b p7b p8b p9b p10b delay_line
.ends bench_copy

vdd vdd 0 {vdd}

* three copies at the same vctrl: the first takes the ac drive and the step on vctrl, the others
* a test current into the amplifier input (rep) and into its output (vbnamp), which gives the
* amplifier and the replica path separately, so the loop gain is their product
vcset vcsrc 0 dc 0.6 ac 1 pwl(0 0.6 10n 0.6 10.1n 0.61)
xc vdd vcsrc bench_copy
vcset2 vcsrc2 0 dc 0.6
xa vdd vcsrc2 bench_copy
iinja 0 xa.xbias.rep dc 0 ac 1
vcset3 vcsrc3 0 dc 0.6
xg vdd vcsrc3 bench_copy
iinjg 0 xg.xbias.vbnamp dc 0 ac 1

.option klu

.control
op
let vddv = v(vdd)
set vdd = "$&vddv"
foreach vc 0.30 0.425 0.45 0.55 0.70 0.90 0.925
  alter vcset dc = $vc
  alter vcset2 dc = $vc
  alter vcset3 dc = $vc
  let vstep = $vc + 0.01
  alter @vcset[pwl] = [ 0 $vc 10n $vc 10.1n $&vstep ]

  * operating point and supply current
  op
  let ibias = i(v.xc.vsupply)*1e6
  let rerr = (v(xc.xbias.rep) - v(xc.vctrl))*1e3
  let vbnop = v(xc.vbn)
  echo "vctrl $vc: bias_current_ua $&ibias replica_error_mv $&rerr vbn $&vbnop"

  * loop gain: amplifier (rep to vbnamp) times replica path (vbnamp to rep)
  ac dec 40 1e5 1e10
  let amp = v(xa.xbias.vbnamp)/v(xa.xbias.rep)
  let ret = v(xg.xbias.rep)/v(xg.xbias.vbnamp)
  let loopgain = -amp*ret
  let lmag = mag(loopgain)
  let lph = 180/pi*cph(loopgain)
  let l0 = lmag[0]
  let l0db = 20*log10(l0)
  meas ac fc when lmag=1 fall=1
  meas ac phc find lph when lmag=1 fall=1
  let pm = 180 + phc
  let lph0 = lph[0]
  let fcmhz = fc/1e6
  let h = mag(v(xc.vbn)/v(xc.vctrl))
  let hdc = h[0]
  let peak_db = 20*log10(vecmax(h)/hdc)
  echo "vctrl $vc: loop_gain_db $&l0db crossover_mhz $&fcmhz phase_margin_deg $&pm dc_phase_deg $&lph0 peaking_db $&peak_db"

  * 10 mv step on vctrl, settling of vbn to 2% of the step
  tran 20p 40n
  meas tran vlo find v(xc.vbn) at=9.9n
  meas tran vhi find v(xc.vbn) at=39.9n
  let err = abs(v(xc.vbn) - vhi)
  let tol = abs(vhi - vlo)*0.02
  meas tran tset when err=tol fall=last from=10.1n to=39.9n
  meas tran vmin min v(xc.vbn) from=10n to=40n
  meas tran vmax max v(xc.vbn) from=10n to=40n
  let over = (vmax - vhi)/(vhi - vlo)*100
  if vhi < vlo
    let over = (vhi - vmin)/(vlo - vhi)*100
  end
  let settle = (tset - 10.05e-9)*1e9
  echo "vctrl $vc: settle_ns $&settle overshoot_pct $&over"
end
.endc
.end
