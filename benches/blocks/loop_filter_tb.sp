loop_filter: clamp current against vs, preset levels and preset settling
.include header.spice
.include $ROOT/circuits/loop_filter.spice

vdd vdd 0 {vdd}

* clamps: vs swept with the share switch closed, preset off
vsw vsa 0 0.8
vsh sha 0 {vdd}
vshb shba 0 0
x1 vdd 0 vsa vca sha shba 0 0 0 0 0 loop_filter

* preset from the wrong end in band 7, the largest capacitors: low from 1.2 v, high from 0.4 v, share open
vp pre 0 pwl(0 0 10n 0 10.1n {vdd})
x2 vdd 0 vsl vcl 0 vdd pre 0 vdd vdd vdd loop_filter
x3 vdd 0 vsh vch 0 vdd pre vdd vdd vdd vdd loop_filter
.ic v(vsl)=1.2 v(vcl)=1.2 v(vsh)=0.4 v(vch)=0.4

.control
dc vsw 0.1 1.6 0.01
let iclamp = -i(vsw)
meas dc i02 find iclamp at=0.2
meas dc i03 find iclamp at=0.3
meas dc i04 find iclamp at=0.4
meas dc i12 find iclamp at=1.2
meas dc i13 find iclamp at=1.3
meas dc i14 find iclamp at=1.4
let clamp_na_at_0v2 = i02*1e9
let clamp_na_at_0v3 = i03*1e9
let leak_na_at_0v4 = i04*1e9
let leak_na_at_1v2 = i12*1e9
let clamp_na_at_1v3 = i13*1e9
let clamp_na_at_1v4 = i14*1e9
echo "clamp_na_at_0v2 = $&clamp_na_at_0v2"
echo "clamp_na_at_0v3 = $&clamp_na_at_0v3"
echo "leak_na_at_0v4 = $&leak_na_at_0v4"
echo "leak_na_at_1v2 = $&leak_na_at_1v2"
echo "clamp_na_at_1v3 = $&clamp_na_at_1v3"
echo "clamp_na_at_1v4 = $&clamp_na_at_1v4"
tran 1n 2u uic
meas tran plow find v(vcl) at=2u
meas tran phigh find v(vch) at=2u
let target = plow + 0.01
meas tran tlow when v(vcl)=$&target fall=1
let thigh_target = phigh - 0.01
meas tran thigh when v(vch)=$&thigh_target rise=1
let preset_low_v = plow
let preset_high_v = phigh
let preset_low_10mv_ns = (tlow - 10n)*1e9
let preset_high_10mv_ns = (thigh - 10n)*1e9
echo "preset_low_v = $&preset_low_v"
echo "preset_high_v = $&preset_high_v"
echo "preset_low_10mv_ns = $&preset_low_10mv_ns"
echo "preset_high_10mv_ns = $&preset_high_10mv_ns"
.endc
.end
