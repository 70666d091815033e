#!/usr/bin/env bash
# drawn stage bench: one delay_cell with its two band_load cells, driven by two and loaded by two
# identical stages, at the minimum-delay end of the stated control range; d is the mean of the
# rising and falling delays between differential crossings at the stage's input and output
set -euo pipefail
. benches/lib.sh
cd "$run"

# band 0 has every select high, so no switched plate is on; band 7 pulls them all low
stage_deck() {
  local band=$1 select
  select=$( ((band == 7)) && echo 0 || echo "{vdd}")
  cat <<END
drawn stage delay, band $band, vctrl $vctrl_min
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/circuits/replica_bias.spice
.option klu reltol=1e-4

vdd vdd 0 {vdd}
ven en 0 {vdd}
vsel sel 0 $select
vvc vctrl 0 $vctrl_min
xrep vdd 0 en vctrl vbp vbn replica_bias
cvbn vbn 0 4p

* rail-to-rail edges with about 10 ps of rc, as the launcher drives the line's input stage
vx xsrc 0 pulse(0 {vdd} 1n 20p 20p 5n 10n)
vxb xbsrc 0 pulse({vdd} 0 1n 20p 20p 5n 10n)
rx xsrc x 1k
rxb xbsrc xb 1k
cx x 0 10f
cxb xb 0 10f

xs0 vdd 0 x xb s0p s0n vbp vbn delay_cell
xs1 vdd 0 s0p s0n s1p s1n vbp vbn delay_cell
xs2 vdd 0 s1p s1n s2p s2n vbp vbn delay_cell
xs3 vdd 0 s2p s2n s3p s3n vbp vbn delay_cell
xs4 vdd 0 s3p s3n s4p s4n vbp vbn delay_cell
END
  local k
  for k in 0 1 2 3 4; do
    echo "xb${k}p vdd 0 s${k}p sel sel sel band_load"
    echo "xb${k}n vdd 0 s${k}n sel sel sel band_load"
  done
  cat <<END
bin din 0 v=v(s1p)-v(s1n)
bout dout 0 v=v(s2p)-v(s2n)

.control
tran 2p 22n
meas tran rise trig v(din) val=0 rise=2 targ v(dout) val=0 rise=2
meas tran fall trig v(din) val=0 fall=2 targ v(dout) val=0 fall=2
let swing = vecmax(v(s2p)) - vecmin(v(s2p))
echo "rise_ps = $&rise" > band$band.txt
echo "fall_ps = $&fall" >> band$band.txt
echo "swing_v = $&swing" >> band$band.txt
.endc
.end
END
}

# the two bands run side by side
for band in 0 7; do
  stage_deck $band > band$band.sp
  background band$band spice band$band.sp
done
finished band0 || die "the band 0 run failed"
finished band7 || die "the band 7 run failed"

for band in 0 7; do
  rise=$(figure rise_ps band$band.txt)
  fall=$(figure fall_ps band$band.txt)
  swing=$(figure swing_v band$band.txt)
  name=$( ((band == 0)) && echo fast || echo band7)
  echo "d_${name}_rise_ps = $(calc "$rise * 1e12")"
  echo "d_${name}_fall_ps = $(calc "$fall * 1e12")"
  echo "d_${name}_ps = $(calc "($rise + $fall) / 2 * 1e12")"
  echo "swing_${name}_v = $swing"
done
echo "vctrl_v = $vctrl_min"
