.subckt bad_block vdd vss in out
* a block that breaks each rule once: an ideal source, a behavioural source, a plain resistor,
* a plain capacitor that is no wire load, and m= on an instance
vbias bias vss 0.6
bdrive out vss v=v(in)*2
r1 in bias 10k
cload out vss 20f
x1 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
x2 vdd vss in out inverter m=2
.ends bad_block
