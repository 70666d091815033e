* ref_buf: delay with 2 ns edges through 50 ohm, thresholds on a slow ramp
.include header.spice
.include $ROOT/circuits/ref_buf.spice

vdd vdd 0 {vdd}

* board source, 2 ns 10-90 edges at 40 MHz, then a 200 ns triangle
vsrc src 0 pwl(0 0 5n 0 7.5n {vdd} 17.5n {vdd} 20n 0 30n 0 30.1n {vdd} 42.5n {vdd} 42.6n 0 55n 0
+ 155n {vdd} 255n 0)
xrs src ref_in sky130_fd_pr__res_generic_po w=1 l=1.04

xdut vdd 0 ref_in ref ref_buf

* fanout: launcher, share pulse, monitor and logic clock, about 30 fF of gates
xlp1 l1 ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xln1 l1 ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlp2 l2 ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xln2 l2 ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlp3 l3 ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xln3 l3 ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cl1 l1 0 5f
cl2 l2 0 5f
cl3 l3 0 5f

.tran 5p 260n

.control
run
let half = 0.5*v(vdd)[0]
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]

* 2 ns edges, then 100 ps edges
meas tran rise_delay trig v(ref_in) val=$&half rise=1 targ v(ref) val=$&half rise=1
meas tran fall_delay trig v(ref_in) val=$&half fall=1 targ v(ref) val=$&half fall=1
meas tran fast_rise_delay trig v(ref_in) val=$&half rise=2 targ v(ref) val=$&half rise=2
meas tran fast_fall_delay trig v(ref_in) val=$&half fall=2 targ v(ref) val=$&half fall=2
meas tran edge_rise trig v(ref) val=$&low rise=1 targ v(ref) val=$&high rise=1
meas tran edge_fall trig v(ref) val=$&high fall=1 targ v(ref) val=$&low fall=1

* thresholds on the slow triangle
meas tran v_up find v(ref_in) when v(ref)=$&half rise=3
meas tran v_down find v(ref_in) when v(ref)=$&half fall=3

* every transition of ref, six expected
let above = v(ref) gt half
let count = length(above)
let changes = abs(above[1,count-1] - above[0,count-2])
let edges = mean(changes)*(count-1)

let rise_delay_ps = 1e12*rise_delay
let fall_delay_ps = 1e12*fall_delay
let fast_rise_delay_ps = 1e12*fast_rise_delay
let fast_fall_delay_ps = 1e12*fast_fall_delay
let hysteresis_mv = 1e3*(v_up - v_down)
let edge_rise_ps = 1e12*edge_rise
let edge_fall_ps = 1e12*edge_fall
echo "rise_delay_ps = $&rise_delay_ps"
echo "fall_delay_ps = $&fall_delay_ps"
echo "fast_rise_delay_ps = $&fast_rise_delay_ps"
echo "fast_fall_delay_ps = $&fast_fall_delay_ps"
echo "threshold_up_v = $&v_up"
echo "threshold_down_v = $&v_down"
echo "hysteresis_mv = $&hysteresis_mv"
echo "ref_rise_ps = $&edge_rise_ps"
echo "ref_fall_ps = $&edge_fall_ps"
echo "edges = $&edges"
quit
.endc
.end
