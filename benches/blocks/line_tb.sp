delay line: stage delay against band and control voltage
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
* launcher reset path r, at its budget until the launcher bench supplies it
set launch = 0.3e-9

save all
op
let vddv = v(vdd)
set vdd = "$&vddv"

* control range from the static levels: replica within 10 mV of vctrl, stage low level
* within 10 mV of vctrl and stage high level within 10 mV of vdd. The slow end also stops
* where the tail current falls to a quarter of its fast-end value, which keeps the loads
* out of weak inversion and holds the product of delay gain and pump current within 2x.
* every band bit set so that no plate floats, because floating plates slow the dc sweep
alter vb0 dc = $vdd
alter vb1 dc = $vdd
alter vb2 dc = $vdd
dc vcset 0.3 1.3 0.025
let vcv = v(vctrl)
let erep = abs(v(xbias.rep) - vcv)
let elow = abs(v(ph5p) - vcv)
let ehigh = abs(v(vdd) - v(ph5n))
let iline = -i(vline)
let itail = -i(etcopy)
let n = length(vcv)
let i = 0
let vlo = -1
let vhi = -1
while i < n
  if erep[i] <= 0.01 & elow[i] <= 0.01 & ehigh[i] <= 0.01
    if vlo < 0
      let vlo = vcv[i]
      let ilo = iline[i]
      let tlo = itail[i]
    end
    if itail[i] >= tlo/4
      let vhi = vcv[i]
      let ihi = iline[i]
      let thi = itail[i]
    end
  end
  let i = i + 1
end
set vlo = "$&vlo"
set vhi = "$&vhi"
set ilo = "$&ilo"
set ihi = "$&ihi"
echo "vctrl_min = $vlo"
echo "vctrl_max = $vhi"
let tlo = tlo*1e6
let thi = thi*1e6
echo "itail_min_ua = $&thi"
echo "itail_max_ua = $&tlo"

* stage delay for every band at both ends of the range
set k = 0
set dprev0 = 0.3e-9
set dlo = ( )
set dhi = ( )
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
  foreach end 0 1
    if $end = 0
      alter vcset dc = $vlo
      let dest = $dprev0*1.3
    else
      alter vcset dc = $vhi
      if $k = 0
        let dest = $dprev0*($ilo/$ihi)*(($vdd - $vhi)/($vdd - $vlo))
      else
        let dest = $dprev1*1.3
      end
    end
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
        set tries = 3
      else
        let dest = $dest*3
        set dest = "$&dest"
        let next = $tries + 1
        set tries = "$&next"
      end
    end
    if $end = 0
      set dprev0 = $dd
      set dlo = ( $dlo $dd )
      echo "d_b{$k}_lo = $dd"
    else
      set dprev1 = $dd
      set dhi = ( $dhi $dd )
      echo "d_b{$k}_hi = $dd"
    end
  end
  let next = $k + 1
  set k = "$&next"
end

* output range with the launcher's reset path, and band overlap
let fmax = 10/(20*$dlo[1] + $launch)/1e6
let fmin = 10/(20*$dhi[8] + $launch)/1e6
echo "fout_max_mhz = $&fmax"
echo "fout_min_mhz = $&fmin"
set k = 1
set overlap = 1000
while $k < 8
  let next = $k + 1
  set kn = "$&next"
  let span = min($dhi[$k] - $dlo[$k], $dhi[$kn] - $dlo[$kn])
  let ov = 100*($dhi[$k] - $dlo[$kn])/span
  let lower = $k - 1
  set lower = "$&lower"
  echo "overlap_b{$lower}_pct = $&ov"
  if ov < $overlap
    set overlap = "$&ov"
  end
  set k = "$&next"
end
echo "overlap_min_pct = $overlap"

* 800 mhz point (d = 0.6 ns) in the fastest band that reaches it, by bisection on vctrl
set k = 1
set band = -1
while $k < 9
  if $band < 0
    if $dlo[$k] <= 0.6e-9 & $dhi[$k] >= 0.6e-9
      let b = $k - 1
      set band = "$&b"
    end
  end
  let next = $k + 1
  set k = "$&next"
end
if $band < 0
  set band = 0
end
echo "band_800 = $band"
let bit2 = floor($band/4)
let bit1 = floor(($band - 4*bit2)/2)
let bit0 = $band - 4*bit2 - 2*bit1
let vb = bit0*$vdd
alter vb0 dc = $&vb
let vb = bit1*$vdd
alter vb1 dc = $&vb
let vb = bit2*$vdd
alter vb2 dc = $&vb
set lo = $vlo
set hi = $vhi
set dest = 0.6e-9
set iter = 0
while $iter < 10
  if $iter < 7
    let mid = ($lo + $hi)/2
  end
  if $iter = 7
    let mid = ($lo + $hi)/2
    set centre = "$&mid"
  end
  if $iter = 8
    let mid = $centre - 0.01
  end
  if $iter = 9
    let mid = $centre + 0.01
  end
  set mid = "$&mid"
  alter vcset dc = $mid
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
  let dd = 1
  if t10f > 0 & t10r > 0
    let dd = ((t10r - t1r) + (t10f - t1f))/18
  end
  if $iter < 7
    if dd > 0.6e-9
      set hi = $mid
    else
      set lo = $mid
    end
  end
  if $iter = 7
    set d800 = "$&dd"
    let pline = -mean(i(vline))*$vdd*1e3
    let itail = mean(-i(etcopy))*1e6
    set pline = "$&pline"
    set itail = "$&itail"
  end
  if $iter = 8
    set dminus = "$&dd"
  end
  if $iter = 9
    set dplus = "$&dd"
  end
  let next = $iter + 1
  set iter = "$&next"
end
let kd = ($dplus - $dminus)/0.02*1e12
let kd10 = kd*10/1000
echo "vctrl_800 = $centre"
echo "d_800_ns = $d800"
echo "power_800_mw = $pline"
echo "itail_800_ua = $itail"
echo "dd_dvctrl_800_ps_per_v = $&kd"
echo "kd_800_ns_per_v = $&kd10"
.endc
.end
