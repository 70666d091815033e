* vc_window: trip points of low and high on a slow vctrl ramp up and down
.include header.spice
.include $ROOT/circuits/vc_window.spice

vdd vdd 0 {vdd}

* 80 MHz reference through a buffer
vclk clkideal 0 pulse(0 {vdd} 3.03n 100p 100p 6.15n 12.5n)
rclk clkideal clksrc 1k
xcp1 clkb clksrc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcn1 clkb clksrc 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcp2 clk clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xcn2 clk clkb 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* vctrl from 0.25 V to 1.1 V and back, slow (0.4 mV/ns) from 0.3 V up. Both thresholds follow
* the control range, so the low one can lie anywhere from 0.3 to 0.6 V and the high one from 0.6
* to 1 V, and the sense filter's lag (about 50 ns) must stay small and equal both ways for the
* mean of the two trips to hold.
vramp ramp 0 pwl(0 0.25 50n 0.25 100n 0.3 2100n 1.1 2150n 1.1 4150n 0.3 4200n 0.25 4300n 0.25)
xrs ramp vctrl 0 sky130_fd_pr__res_high_po_0p35 l=2
xcp vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

xdut vdd 0 clk vctrl low high vc_window

* synchroniser loads
xlp1 lowb low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xln1 lowb low 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlp2 highb high vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xln2 highb high 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.tran 20p 4300n

.control
run
let half = 0.5*v(vdd)[0]
meas tran low_up find v(vctrl) when v(low)=$&half fall=1 from=60n
meas tran low_down find v(vctrl) when v(low)=$&half rise=1 from=2125n
meas tran high_up find v(vctrl) when v(high)=$&half rise=1 from=60n
meas tran high_down find v(vctrl) when v(high)=$&half fall=1 from=2125n
meas tran tap_low avg v(xdut.vlow) from=100n to=4300n
meas tran tap_high avg v(xdut.vhigh) from=100n to=4300n
meas tran low_start find v(low) at=40n
meas tran high_start find v(high) at=40n
meas tran low_mid find v(low) at=2125n
meas tran high_mid find v(high) at=2125n
meas tran supply avg i(vdd) from=100n to=4300n
let low_threshold_v = 0.5*(low_up + low_down)
let high_threshold_v = 0.5*(high_up + high_down)
let low_offset_mv = 1e3*(low_threshold_v - tap_low)
let high_offset_mv = 1e3*(high_threshold_v - tap_high)
let low_ends = (low_start - low_mid)/v(vdd)[0]
let high_ends = (high_mid - high_start)/v(vdd)[0]
let power_uw = -1e6*supply*v(vdd)[0]
echo "low_threshold_v = $&low_threshold_v"
echo "high_threshold_v = $&high_threshold_v"
echo "tap_low_v = $&tap_low"
echo "tap_high_v = $&tap_high"
echo "low_offset_mv = $&low_offset_mv"
echo "high_offset_mv = $&high_offset_mv"
echo "low_up_v = $&low_up"
echo "low_down_v = $&low_down"
echo "high_up_v = $&high_up"
echo "high_down_v = $&high_down"
echo "low_ends = $&low_ends"
echo "high_ends = $&high_ends"
echo "power_uw = $&power_uw"
quit
.endc
.end
