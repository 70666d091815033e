* yanvel delay line: input stage, ten phase stages, dummy load stage, band loads, phase converters
* level above the leaf cells; the benches include it after the cells

.subckt delay_line vdd vss x xb vbp vbn b0 b1 b2 a ab
+ p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p1b p2b p3b p4b p5b p6b p7b p8b p9b p10b

* input stage, driven rail to rail by the launcher
* Its tail node swings with the full x edges, and through the tail's gate overlap that kicked
* vbn by 6 mV at every launch and clear, which moves every other stage's delay. Its tail gate
* is fed through an rc of about 25 ns, so the kick stays on its own gate.
xs0 vdd vss xs xbs s0p s0n vbp vbn0 delay_cell
xrvbn0 vbn vbn0 vss sky130_fd_pr__res_xhigh_po_0p35 l=8
xcvbn0 vbn0 vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* input edges
* About 10 ps of rc softens the launcher's edges, so the input stage's output crosses nearer the
* level of the other stages, mostly in the cold. It also keeps the first falling phase after the
* tenth rising one at ff -40 c. At 60 ps the reset path at ss -40 c grew past 300 ps.
xrx x xs vss sky130_fd_pr__res_high_po_0p35 l=1
xrxb xb xbs vss sky130_fd_pr__res_high_po_0p35 l=1
xcx xs vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcxb xbs vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* bias decoupling
* The stages' own switching kicks vbn through the tail overlap at every launch and clear, faster
* than the replica loop can answer. Four MIM plates of about 1 pf to vss take the charge of the
* kick, and they are also the replica amplifier's compensating load.
xdvbn1 vbn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xdvbn2 vbn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xdvbn3 vbn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xdvbn4 vbn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* first stage's gate load
* The converters switch once their rising input has climbed a set step, not at the crossing. The
* input stage, driven by the launcher's sharp edges, crosses lower than the others, so its converter
* fires late, and this gate load lengthens the first stage to match.
xg1p vss l1p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg1n vss l1n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* phase stages
xs1 vdd vss s0p s0n l1p l1n vbp vbn delay_cell
xs2 vdd vss l1p l1n l2p l2n vbp vbn delay_cell
xs3 vdd vss l2p l2n l3p l3n vbp vbn delay_cell
xs4 vdd vss l3p l3n l4p l4n vbp vbn delay_cell
xs5 vdd vss l4p l4n l5p l5n vbp vbn delay_cell
xs6 vdd vss l5p l5n l6p l6n vbp vbn delay_cell
xs7 vdd vss l6p l6n l7p l7n vbp vbn delay_cell
xs8 vdd vss l7p l7n l8p l8n vbp vbn delay_cell
xs9 vdd vss l8p l8n l9p l9n vbp vbn delay_cell
xs10 vdd vss l9p l9n l10p l10n vbp vbn delay_cell

* dummy load stage, so ph10 sees the same load as every other phase
xs11 vdd vss l10p l10n l11p l11n vbp vbn delay_cell

* band selects, active low, shared by every band load
xsel0 vdd vss b0 sel0 band_select
xsel1 vdd vss b1 sel1 band_select
xsel2 vdd vss b2 sel2 band_select

* band loads, two a stage
xb0p vdd vss s0p sel0 sel1 sel2 band_load
xb0n vdd vss s0n sel0 sel1 sel2 band_load
xb1p vdd vss l1p sel0 sel1 sel2 band_load
xb1n vdd vss l1n sel0 sel1 sel2 band_load
xb2p vdd vss l2p sel0 sel1 sel2 band_load
xb2n vdd vss l2n sel0 sel1 sel2 band_load
xb3p vdd vss l3p sel0 sel1 sel2 band_load
xb3n vdd vss l3n sel0 sel1 sel2 band_load
xb4p vdd vss l4p sel0 sel1 sel2 band_load
xb4n vdd vss l4n sel0 sel1 sel2 band_load
xb5p vdd vss l5p sel0 sel1 sel2 band_load
xb5n vdd vss l5n sel0 sel1 sel2 band_load
xb6p vdd vss l6p sel0 sel1 sel2 band_load
xb6n vdd vss l6n sel0 sel1 sel2 band_load
xb7p vdd vss l7p sel0 sel1 sel2 band_load
xb7n vdd vss l7n sel0 sel1 sel2 band_load
xb8p vdd vss l8p sel0 sel1 sel2 band_load
xb8n vdd vss l8n sel0 sel1 sel2 band_load
xb9p vdd vss l9p sel0 sel1 sel2 band_load
xb9n vdd vss l9n sel0 sel1 sel2 band_load
xb10p vdd vss l10p sel0 sel1 sel2 band_load
xb10n vdd vss l10n sel0 sel1 sel2 band_load
xb11p vdd vss l11p sel0 sel1 sel2 band_load
xb11n vdd vss l11n sel0 sel1 sel2 band_load

* phase converters, the input stage's one gives the detector's a
xc0 vdd vss s0p s0n a ab phase_conv
xc1 vdd vss l1p l1n p1 p1b phase_conv
xc2 vdd vss l2p l2n p2 p2b phase_conv
xc3 vdd vss l3p l3n p3 p3b phase_conv
xc4 vdd vss l4p l4n p4 p4b phase_conv
xc5 vdd vss l5p l5n p5 p5b phase_conv
xc6 vdd vss l6p l6n p6 p6b phase_conv
xc7 vdd vss l7p l7n p7 p7b phase_conv
xc8 vdd vss l8p l8n p8 p8b phase_conv
xc9 vdd vss l9p l9n p9 p9b phase_conv
xc10 vdd vss l10p l10n p10 p10b phase_conv

* wire from the line to its converters, about 40 um of met1 a phase
cw0p s0p vss 4f
cw0n s0n vss 4f
cw1p l1p vss 4f
cw1n l1n vss 4f
cw2p l2p vss 4f
cw2n l2n vss 4f
cw3p l3p vss 4f
cw3n l3n vss 4f
cw4p l4p vss 4f
cw4n l4n vss 4f
cw5p l5p vss 4f
cw5n l5n vss 4f
cw6p l6p vss 4f
cw6n l6n vss 4f
cw7p l7p vss 4f
cw7n l7n vss 4f
cw8p l8p vss 4f
cw8n l8n vss 4f
cw9p l9p vss 4f
cw9n l9n vss 4f
cw10p l10p vss 4f
cw10n l10n vss 4f
cw11p l11p vss 4f
cw11n l11n vss 4f
.ends delay_line

* inverter for a band bit, driving 24 switch gates of up to 8 um (about 0.5 pF)
.subckt band_select vdd vss bit select
xp select bit vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn select bit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends band_select
