.subckt delay_cell vdd vss inp inn outp outn vbp vbn

* input pair
xinp outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinn outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* symmetric loads
xdiodep outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbiasp outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdioden outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbiasn outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* tail
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=13.16 ps=26.32

* estimated wire load
cw_outp outp vss 2f
cw_outn outn vss 2f
cw_tail tail vss 1f
.ends delay_cell
