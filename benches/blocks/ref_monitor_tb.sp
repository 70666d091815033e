* ref_monitor: trip time with the reference stopped high and stopped low, no trip at 40 MHz
.include header.spice
.include $ROOT/circuits/ref_monitor.spice

vdd vdd 0 {vdd}

* 40 MHz until a last rising edge at 410 ns, held high, then 40 MHz at 20 % duty from 700 ns
* with a last falling edge at 1100 ns, held low
vsrc src 0 pwl(0n 0 10n 0 10.1n {vdd} 22.5n {vdd} 22.6n 0 35n 0
+ 35.1n {vdd} 47.5n {vdd} 47.6n 0 60n 0 60.1n {vdd} 72.5n {vdd}
+ 72.6n 0 85n 0 85.1n {vdd} 97.5n {vdd} 97.6n 0 110n 0
+ 110.1n {vdd} 122.5n {vdd} 122.6n 0 135n 0 135.1n {vdd} 147.5n {vdd}
+ 147.6n 0 160n 0 160.1n {vdd} 172.5n {vdd} 172.6n 0 185n 0
+ 185.1n {vdd} 197.5n {vdd} 197.6n 0 210n 0 210.1n {vdd} 222.5n {vdd}
+ 222.6n 0 235n 0 235.1n {vdd} 247.5n {vdd} 247.6n 0 260n 0
+ 260.1n {vdd} 272.5n {vdd} 272.6n 0 285n 0 285.1n {vdd} 297.5n {vdd}
+ 297.6n 0 310n 0 310.1n {vdd} 322.5n {vdd} 322.6n 0 335n 0
+ 335.1n {vdd} 347.5n {vdd} 347.6n 0 360n 0 360.1n {vdd} 372.5n {vdd}
+ 372.6n 0 385n 0 385.1n {vdd} 397.5n {vdd} 397.6n 0 410n 0
+ 410.1n {vdd} 700n {vdd} 700.1n 0 720n 0 720.1n {vdd} 725n {vdd}
+ 725.1n 0 745n 0 745.1n {vdd} 750n {vdd} 750.1n 0 770n 0
+ 770.1n {vdd} 775n {vdd} 775.1n 0 795n 0 795.1n {vdd} 800n {vdd}
+ 800.1n 0 820n 0 820.1n {vdd} 825n {vdd} 825.1n 0 845n 0
+ 845.1n {vdd} 850n {vdd} 850.1n 0 870n 0 870.1n {vdd} 875n {vdd}
+ 875.1n 0 895n 0 895.1n {vdd} 900n {vdd} 900.1n 0 920n 0
+ 920.1n {vdd} 925n {vdd} 925.1n 0 945n 0 945.1n {vdd} 950n {vdd}
+ 950.1n 0 970n 0 970.1n {vdd} 975n {vdd} 975.1n 0 995n 0
+ 995.1n {vdd} 1000n {vdd} 1000.1n 0 1020n 0 1020.1n {vdd} 1025n {vdd}
+ 1025.1n 0 1045n 0 1045.1n {vdd} 1050n {vdd} 1050.1n 0 1070n 0
+ 1070.1n {vdd} 1075n {vdd} 1075.1n 0 1095n 0 1095.1n {vdd} 1100n {vdd}
+ 1100.1n 0)

* driver
xsp1 srcb src vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xsn1 srcb src 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsp2 ref srcb vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.974 as=0.974 pd=7.3 ps=7.3
xsn2 ref srcb 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94

xdut vdd 0 ref lost ref_monitor

* synchroniser input
xlp lostb lost vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xln lostb lost 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.tran 50p 1400n

.control
run
let half = 0.5*v(vdd)[0]
meas tran stop_high when v(ref)=$&half rise=17
meas tran stop_low when v(ref)=$&half fall=last
meas tran lost_high when v(lost)=$&half rise=1 from=410n
meas tran lost_low when v(lost)=$&half rise=1 from=1100n
meas tran clear when v(lost)=$&half fall=1 from=700n
meas tran lost_run_a max v(lost) from=100n to=410n
meas tran lost_run_b max v(lost) from=800n to=1100n
meas tran ramp_min_a min v(xdut.ramp) from=100n to=410n
meas tran ramp_min_b min v(xdut.ramp) from=800n to=1100n
meas tran supply avg i(vdd) from=100n to=400n
meas tran pulse trig v(xdut.resetb) val=$&half fall=10 targ v(xdut.resetb) val=$&half rise=10
let pulse_ps = 1e12*pulse
echo "reset_pulse_ps = $&pulse_ps"
let trip_high_ns = 1e9*(lost_high - stop_high)
let trip_low_ns = 1e9*(lost_low - stop_low)
let clear_ns = 1e9*(clear - 700n)
let lost_running_v = max(lost_run_a, lost_run_b)
let ramp_min_v = min(ramp_min_a, ramp_min_b)
let power_uw = -1e6*supply*v(vdd)[0]
echo "trip_high_ns = $&trip_high_ns"
echo "trip_low_ns = $&trip_low_ns"
echo "lost_running_v = $&lost_running_v"
echo "ramp_min_v = $&ramp_min_v"
echo "clear_ns = $&clear_ns"
echo "power_uw = $&power_uw"
quit
.endc
.end
