pfdcp static: one detector, pump and filter slice at a held vs, with the vs current split by block
.include header.spice
.include $ROOT/circuits/replica_bias.spice
.include $ROOT/build/extracted/delay_cell.spice
.include $ROOT/circuits/pfd.spice
.include $ROOT/circuits/charge_pump.spice
.include $ROOT/circuits/ugb.spice
.include $ROOT/circuits/share_gen.spice
.include $ROOT/circuits/loop_filter.spice

.param vhold=0.9

.subckt drive vdd vss in out
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends drive

vdd vdd 0 {vdd}
vs vs 0 {vhold}

* ammeters on every vs pin
vmrep vs vsrep 0
vmcp vs vscp 0
vmbuf vs vsbuf 0
vmlf vs vslf 0

xdref vdd 0 refin ref drive
xda vdd 0 ain a drive
xdb vdd 0 bin b drive
xrep vdd 0 vdd vsrep vbp vbn replica_bias
xpfd vdd 0 a b rst up upb dn dnb pfd
xcp vdd 0 vdd up upb dn dnb vbn vscp idle charge_pump
xbuf vdd 0 vsbuf idle ugb
xsg vdd 0 ref up dn share shareb share_gen
xlf vdd 0 vslf vctrl share shareb 0 0 0 0 0 loop_filter
.ic v(vctrl)={vhold}

* ten line stages as the load on vbn and vbp, inputs static
xs0 vdd 0 vdd 0 s0p s0n vbp vbn delay_cell
xs1 vdd 0 s0p s0n s1p s1n vbp vbn delay_cell
xs2 vdd 0 s1p s1n s2p s2n vbp vbn delay_cell
xs3 vdd 0 s2p s2n s3p s3n vbp vbn delay_cell
xs4 vdd 0 s3p s3n s4p s4n vbp vbn delay_cell
xs5 vdd 0 s4p s4n s5p s5n vbp vbn delay_cell
xs6 vdd 0 s5p s5n s6p s6n vbp vbn delay_cell
xs7 vdd 0 s6p s6n s7p s7n vbp vbn delay_cell
xs8 vdd 0 s7p s7n s8p s8n vbp vbn delay_cell
xs9 vdd 0 s8p s8n s9p s9n vbp vbn delay_cell

vref refin 0 pulse(0 {vdd} 2n 50p 50p 6.2n 12.5n)
va ain 0 pwl(0 0 3n 0 3.05n {vdd} 4.2n {vdd} 4.25n 0
+ 15.5n 0 15.55n {vdd} 21.7n {vdd} 21.75n 0
+ 28n 0 28.05n {vdd} 34.2n {vdd} 34.25n 0
+ 40.5n 0 40.55n {vdd} 46.7n {vdd} 46.75n 0
+ 53n 0 53.05n {vdd} 59.2n {vdd} 59.25n 0
+ 65.5n 0 65.55n {vdd})
vb bin 0 pwl(0 0 5.5n 0 5.55n {vdd} 10.5n {vdd} 10.55n 0
+ 15.5n 0 15.55n {vdd} 20.5n {vdd} 20.55n 0
+ 28n 0 28.05n {vdd} 33n {vdd} 33.05n 0
+ 40.5n 0 40.55n {vdd} 45.5n {vdd} 45.55n 0
+ 56n 0 56.05n {vdd} 61n {vdd} 61.05n 0
+ 62.5n 0 62.55n {vdd})
vrst rstin 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
xdrst vdd 0 rstin rst drive

.option klu
.control
set wr_singlescale
set wr_vecnames
tran 5p 66n
wrdata out.txt i(vs) i(vmrep) i(vmcp) i(vmbuf) i(vmlf) v(idle) v(vbn) v(xrep.vbnamp) v(vctrl) v(up) v(dn) v(share) v(a) v(b) v(xcp.nx) v(xcp.px) v(xrep.rep) v(xbuf.nm) v(xbuf.pm)
.endc
.end
