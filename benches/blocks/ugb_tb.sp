ugb: offset of the buffer against its input across and beyond the control range
.include header.spice
.include $ROOT/circuits/ugb.spice

vdd vdd 0 {vdd}
vin in 0 0.8
xbuf vdd 0 in out ugb
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.control
dc vin 0.3 1.3 0.01
let offset_mv = (v(out) - v(in))*1000
let worst = 0
let k = 0
while k < length(offset_mv)
  if abs(offset_mv[k]) > abs(worst)
    let worst = offset_mv[k]
  end
  let k = k + 1
end
meas dc o03 find offset_mv at=0.3
meas dc o04 find offset_mv at=0.4
meas dc o08 find offset_mv at=0.8
meas dc o12 find offset_mv at=1.2
meas dc o13 find offset_mv at=1.3
echo "offset_mv_0v3 = $&o03"
echo "offset_mv_0v4 = $&o04"
echo "offset_mv_0v8 = $&o08"
echo "offset_mv_1v2 = $&o12"
echo "offset_mv_1v3 = $&o13"
echo "offset_mv_worst = $&worst"
.endc
.end
