.subckt delay_cell vdd vss inp inn outp outn vbp vbn

* input pair
xinp outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x min l for flicker, lvt steers fully on 0.4 v of swing
xinn outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same

* symmetric loads
xdiodep outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 75 ua per stage at the 800 mhz point, l above min for flicker
xbiasp outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the diode for a symmetric load
xdioden outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same
xbiasn outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same

* tail, mirrored by the charge pump from vbn
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ stays saturated at 0.4 v of vctrl with 250 ua

.ends delay_cell
