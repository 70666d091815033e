vc_window: low threshold by bisection on held control voltages
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}

* 80 MHz reference through a buffer
vclk clkideal 0 pulse(0 {vdd} 3.03n 100p 100p 6.15n 12.5n)
rclk clkideal clksrc 1k
xcp1 clkb clksrc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcn1 clkb clksrc 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcp2 clk clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xcn2 clk clkb 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

vhold hold 0 0.45
xrs hold vctrl 0 sky130_fd_pr__res_high_po_0p35 l=2
xcp vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

xdut vdd 0 clk vctrl low high vc_window

* synchroniser loads
xlp1 lowb low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xln1 lowb low 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlp2 highb high vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xln2 highb high 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.control
* Every run starts from the operating point at the held voltage, so the sense filter has no lag
* to cancel, and low is read after two decisions. The comparator resets at every clock, so a held
* point needs no approach from either side.
set lo = 0.2
set hi = 0.8
set valid = 1
foreach end $lo $hi
  alter vhold dc = $end
  tran 20p 30n
  let state = v(low)[length(v(low))-1]/v(vdd)[0]
  if $end = $lo & state < 0.5
    set valid = 0
  end
  if $end = $hi & state > 0.5
    set valid = 0
  end
end
set step = 0
while $step < 9
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  alter vhold dc = $mid
  tran 20p 30n
  let state = v(low)[length(v(low))-1]/v(vdd)[0]
  if state > 0.5
    set lo = $mid
  else
    set hi = $mid
  end
  let next = $step + 1
  set step = "$&next"
end
if $valid > 0
  let threshold = ($lo + $hi)/2
  echo "low_threshold_v = $&threshold"
end
.endc
.end
