reference buffer: delay of one rising and one falling 2 ns edge through 50 ohm
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}

* board source, 2 ns 10-90 edges at 40 MHz
vsrc src 0 pwl(0 0 5n 0 7.5n {vdd} 17.5n {vdd} 20n 0)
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

.tran 5p 25n

.control
run
let half = 0.5*v(vdd)[0]
let rise = -1
let fall = -1
meas tran rise trig v(ref_in) val=$&half rise=1 targ v(ref) val=$&half rise=1
meas tran fall trig v(ref_in) val=$&half fall=1 targ v(ref) val=$&half fall=1
if rise > 0 & fall > 0
  let rise_ps = 1e12*rise
  let fall_ps = 1e12*fall
  echo "rise_delay_ps = $&rise_ps"
  echo "fall_delay_ps = $&fall_ps"
end
.endc
.end
