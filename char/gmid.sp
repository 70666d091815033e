gm/id, current density and ft of the 1.8 v devices against vgs
.include header.spice

.param w=2
.param ad={w*0.29} pd={2*(w+0.29)}

vg g 0 0
egp gp 0 g 0 -1
vdn dn 0 {vdd/2}
vdp dp 0 {-vdd/2}

xn15 dn g 0 0 sky130_fd_pr__nfet_01v8 w={w} l=0.15 nf=1 ad={ad} as={ad} pd={pd} ps={pd}
xn50 dn g 0 0 sky130_fd_pr__nfet_01v8 w={w} l=0.5 nf=1 ad={ad} as={ad} pd={pd} ps={pd}
xnl15 dn g 0 0 sky130_fd_pr__nfet_01v8_lvt w={w} l=0.15 nf=1 ad={ad} as={ad} pd={pd} ps={pd}
xnl50 dn g 0 0 sky130_fd_pr__nfet_01v8_lvt w={w} l=0.5 nf=1 ad={ad} as={ad} pd={pd} ps={pd}
xp15 dp gp 0 0 sky130_fd_pr__pfet_01v8 w={w} l=0.15 nf=1 ad={ad} as={ad} pd={pd} ps={pd}
xp50 dp gp 0 0 sky130_fd_pr__pfet_01v8 w={w} l=0.5 nf=1 ad={ad} as={ad} pd={pd} ps={pd}
xpl35 dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w={w} l=0.35 nf=1 ad={ad} as={ad} pd={pd} ps={pd} $ no lvt pfet model below 0.35 um
xpl50 dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w={w} l=0.5 nf=1 ad={ad} as={ad} pd={pd} ps={pd}

.dc vg 0 1.9 0.02

.control
set wr_singlescale
set wr_vecnames
save @m.xn15.msky130_fd_pr__nfet_01v8[id] @m.xn15.msky130_fd_pr__nfet_01v8[gm] @m.xn15.msky130_fd_pr__nfet_01v8[cgg]
save @m.xn50.msky130_fd_pr__nfet_01v8[id] @m.xn50.msky130_fd_pr__nfet_01v8[gm] @m.xn50.msky130_fd_pr__nfet_01v8[cgg]
save @m.xnl15.msky130_fd_pr__nfet_01v8_lvt[id] @m.xnl15.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xnl15.msky130_fd_pr__nfet_01v8_lvt[cgg]
save @m.xnl50.msky130_fd_pr__nfet_01v8_lvt[id] @m.xnl50.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xnl50.msky130_fd_pr__nfet_01v8_lvt[cgg]
save @m.xp15.msky130_fd_pr__pfet_01v8[id] @m.xp15.msky130_fd_pr__pfet_01v8[gm] @m.xp15.msky130_fd_pr__pfet_01v8[cgg]
save @m.xp50.msky130_fd_pr__pfet_01v8[id] @m.xp50.msky130_fd_pr__pfet_01v8[gm] @m.xp50.msky130_fd_pr__pfet_01v8[cgg]
save @m.xpl35.msky130_fd_pr__pfet_01v8_lvt[id] @m.xpl35.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xpl35.msky130_fd_pr__pfet_01v8_lvt[cgg]
save @m.xpl50.msky130_fd_pr__pfet_01v8_lvt[id] @m.xpl50.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xpl50.msky130_fd_pr__pfet_01v8_lvt[cgg]
run
wrdata gmid.dat @m.xn15.msky130_fd_pr__nfet_01v8[id] @m.xn15.msky130_fd_pr__nfet_01v8[gm] @m.xn15.msky130_fd_pr__nfet_01v8[cgg] @m.xn50.msky130_fd_pr__nfet_01v8[id] @m.xn50.msky130_fd_pr__nfet_01v8[gm] @m.xn50.msky130_fd_pr__nfet_01v8[cgg] @m.xnl15.msky130_fd_pr__nfet_01v8_lvt[id] @m.xnl15.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xnl15.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xnl50.msky130_fd_pr__nfet_01v8_lvt[id] @m.xnl50.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xnl50.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xp15.msky130_fd_pr__pfet_01v8[id] @m.xp15.msky130_fd_pr__pfet_01v8[gm] @m.xp15.msky130_fd_pr__pfet_01v8[cgg] @m.xp50.msky130_fd_pr__pfet_01v8[id] @m.xp50.msky130_fd_pr__pfet_01v8[gm] @m.xp50.msky130_fd_pr__pfet_01v8[cgg] @m.xpl35.msky130_fd_pr__pfet_01v8_lvt[id] @m.xpl35.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xpl35.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.xpl50.msky130_fd_pr__pfet_01v8_lvt[id] @m.xpl50.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xpl50.msky130_fd_pr__pfet_01v8_lvt[cgg]
.endc
.end
