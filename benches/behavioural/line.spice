* behavioural delay line for the loop bench's settling run, the ports of delay_line
* The input stage, its converter and its loads stay transistors, and so do the first phase stage
* (as the input stage's load) and ten stages at rest, so that the replica sees the line's twelve
* tails and decoupling plates. Stages 1 to 10 are first-order lags whose delay follows vbp and
* vbn about the fitted point. The deck sets the parameters:
*   line_stage_ps   stage delay at line_vbp0, line_vbn0
*   line_offset_ps  added to the first stage, for the converters' delay
*   line_kp_ps, line_kn_ps   stage delay gain on vbp and vbn, ps/V

.subckt delay_line_behavioural vdd vss x xb vbp vbn b0 b1 b2 a ab
+ p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p1b p2b p3b p4b p5b p6b p7b p8b p9b p10b

* input stage, its converter and its band loads, as in delay_line
xs0 vdd vss x xb s0p s0n vbp vbn0 delay_cell
xrvbn0 vbn vbn0 vss sky130_fd_pr__res_xhigh_po_0p35 l=8
xcvbn0 vbn0 vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xc0 vdd vss s0p s0n a ab phase_conv
xsel0 vdd vss b0 sel0 band_select
xsel1 vdd vss b1 sel1 band_select
xsel2 vdd vss b2 sel2 band_select
xb0p vdd vss s0p sel0 sel1 sel2 band_load
xb0n vdd vss s0n sel0 sel1 sel2 band_load
cw0p s0p vss 4f
cw0n s0n vss 4f

* first phase stage as the input stage's load
xs1 vdd vss s0p s0n l1p l1n vbp vbn delay_cell
xb1p vdd vss l1p sel0 sel1 sel2 band_load
xb1n vdd vss l1n sel0 sel1 sel2 band_load
cw1p l1p vss 4f
cw1n l1n vss 4f

* bias decoupling, as in delay_line
xdvbn1 vbn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xdvbn2 vbn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xdvbn3 vbn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xdvbn4 vbn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* the other ten tails at rest
xr2 vdd vss vdd vss r2p r2n vbp vbn delay_cell
xr3 vdd vss vdd vss r3p r3n vbp vbn delay_cell
xr4 vdd vss vdd vss r4p r4n vbp vbn delay_cell
xr5 vdd vss vdd vss r5p r5n vbp vbn delay_cell
xr6 vdd vss vdd vss r6p r6n vbp vbn delay_cell
xr7 vdd vss vdd vss r7p r7n vbp vbn delay_cell
xr8 vdd vss vdd vss r8p r8n vbp vbn delay_cell
xr9 vdd vss vdd vss r9p r9n vbp vbn delay_cell
xr10 vdd vss vdd vss r10p r10n vbp vbn delay_cell
xr11 vdd vss vdd vss r11p r11n vbp vbn delay_cell

* stage delay in ps as a voltage, never under a fifth of the fitted one
bdelay dstage vss v = max(0.2 * line_stage_ps,
+ line_stage_ps + line_kp_ps * (v(vbp) - line_vbp0) + line_kn_ps * (v(vbn) - line_vbn0))

* Each stage is 1 pF charged towards its input's level (0 or 1 V) with the time constant that
* crosses half way one stage delay after a step, so the charging current is ln 2 / delay in A.
bs1 vss y1 i = (0.5 + 0.5 * tanh(40 * (v(s0p) - v(s0n))) - v(y1)) * 0.693147 / (max(v(dstage), 1) + line_offset_ps)
bs2 vss y2 i = (0.5 + 0.5 * tanh(40 * (v(y1) - 0.5)) - v(y2)) * 0.693147 / max(v(dstage), 1)
bs3 vss y3 i = (0.5 + 0.5 * tanh(40 * (v(y2) - 0.5)) - v(y3)) * 0.693147 / max(v(dstage), 1)
bs4 vss y4 i = (0.5 + 0.5 * tanh(40 * (v(y3) - 0.5)) - v(y4)) * 0.693147 / max(v(dstage), 1)
bs5 vss y5 i = (0.5 + 0.5 * tanh(40 * (v(y4) - 0.5)) - v(y5)) * 0.693147 / max(v(dstage), 1)
bs6 vss y6 i = (0.5 + 0.5 * tanh(40 * (v(y5) - 0.5)) - v(y6)) * 0.693147 / max(v(dstage), 1)
bs7 vss y7 i = (0.5 + 0.5 * tanh(40 * (v(y6) - 0.5)) - v(y7)) * 0.693147 / max(v(dstage), 1)
bs8 vss y8 i = (0.5 + 0.5 * tanh(40 * (v(y7) - 0.5)) - v(y8)) * 0.693147 / max(v(dstage), 1)
bs9 vss y9 i = (0.5 + 0.5 * tanh(40 * (v(y8) - 0.5)) - v(y9)) * 0.693147 / max(v(dstage), 1)
bs10 vss y10 i = (0.5 + 0.5 * tanh(40 * (v(y9) - 0.5)) - v(y10)) * 0.693147 / max(v(dstage), 1)
cy1 y1 vss 1p
cy2 y2 vss 1p
cy3 y3 vss 1p
cy4 y4 vss 1p
cy5 y5 vss 1p
cy6 y6 vss 1p
cy7 y7 vss 1p
cy8 y8 vss 1p
cy9 y9 vss 1p
cy10 y10 vss 1p

* phase outputs at cmos levels, edges of about half a stage delay
bp1 p1 vss v = v(vdd, vss) * (0.5 + 0.5 * tanh(12 * (v(y1) - 0.5)))
bp2 p2 vss v = v(vdd, vss) * (0.5 + 0.5 * tanh(12 * (v(y2) - 0.5)))
bp3 p3 vss v = v(vdd, vss) * (0.5 + 0.5 * tanh(12 * (v(y3) - 0.5)))
bp4 p4 vss v = v(vdd, vss) * (0.5 + 0.5 * tanh(12 * (v(y4) - 0.5)))
bp5 p5 vss v = v(vdd, vss) * (0.5 + 0.5 * tanh(12 * (v(y5) - 0.5)))
bp6 p6 vss v = v(vdd, vss) * (0.5 + 0.5 * tanh(12 * (v(y6) - 0.5)))
bp7 p7 vss v = v(vdd, vss) * (0.5 + 0.5 * tanh(12 * (v(y7) - 0.5)))
bp8 p8 vss v = v(vdd, vss) * (0.5 + 0.5 * tanh(12 * (v(y8) - 0.5)))
bp9 p9 vss v = v(vdd, vss) * (0.5 + 0.5 * tanh(12 * (v(y9) - 0.5)))
bp10 p10 vss v = v(vdd, vss) * (0.5 + 0.5 * tanh(12 * (v(y10) - 0.5)))
bp1b p1b vss v = v(vdd, vss) * (0.5 - 0.5 * tanh(12 * (v(y1) - 0.5)))
bp2b p2b vss v = v(vdd, vss) * (0.5 - 0.5 * tanh(12 * (v(y2) - 0.5)))
bp3b p3b vss v = v(vdd, vss) * (0.5 - 0.5 * tanh(12 * (v(y3) - 0.5)))
bp4b p4b vss v = v(vdd, vss) * (0.5 - 0.5 * tanh(12 * (v(y4) - 0.5)))
bp5b p5b vss v = v(vdd, vss) * (0.5 - 0.5 * tanh(12 * (v(y5) - 0.5)))
bp6b p6b vss v = v(vdd, vss) * (0.5 - 0.5 * tanh(12 * (v(y6) - 0.5)))
bp7b p7b vss v = v(vdd, vss) * (0.5 - 0.5 * tanh(12 * (v(y7) - 0.5)))
bp8b p8b vss v = v(vdd, vss) * (0.5 - 0.5 * tanh(12 * (v(y8) - 0.5)))
bp9b p9b vss v = v(vdd, vss) * (0.5 - 0.5 * tanh(12 * (v(y9) - 0.5)))
bp10b p10b vss v = v(vdd, vss) * (0.5 - 0.5 * tanh(12 * (v(y10) - 0.5)))
.ends delay_line_behavioural
