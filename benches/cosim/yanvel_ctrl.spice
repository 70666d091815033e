* yanvel_ctrl in the transistor benches, run by Icarus through d_cosim
* The deck's run folder holds ctrl.vvp, compiled from rtl/ and yanvel_ctrl_cosim.sv with
* yanvel_ctrl_cosim as the only top. That top leaves out trim_rise and trim_fall, because the
* benches tie the line's trim cells to mid-code on the rails and do not need them.

* Both bridges switch at half the supply with no band between the levels. A band would pass an
* edge through x, and Verilog takes 0 to x and x to 1 as two rising clock edges.
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* The ports go in declaration order, inputs first, each vector most significant bit first. The
* 100 ps output delay stands for a flop's clock to output, in place of the model's 1 ns default.
.model ctrl_vvp d_cosim simulation="ivlng" sim_args=["ctrl.vvp"] delay=100p

.subckt yanvel_ctrl_logic vdd vss clk rst_n early late low high harmonic lost reg_we reg_re
+ reg_addr4 reg_addr3 reg_addr2 reg_addr1 reg_addr0 reg_wdata7 reg_wdata6 reg_wdata5
+ reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0
+ reg_rdata7 reg_rdata6 reg_rdata5 reg_rdata4 reg_rdata3 reg_rdata2 reg_rdata1 reg_rdata0
+ band2 band1 band0 en pump_en preset presethi pfd_rst launch_rst lock cal_fail

* inputs from the analog side, each loaded by a flop's data or clock pin
xlclk vdd vss clk logic_input
xlearly vdd vss early logic_input
xllate vdd vss late logic_input
xllow vdd vss low logic_input
xlhigh vdd vss high logic_input
xlharmonic vdd vss harmonic logic_input
xllost vdd vss lost logic_input

ain [clk rst_n early late low high harmonic lost reg_we reg_re reg_addr4 reg_addr3 reg_addr2
+ reg_addr1 reg_addr0 reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2
+ reg_wdata1 reg_wdata0]
+ [d_clk d_rst_n d_early d_late d_low d_high d_harmonic d_lost d_reg_we d_reg_re
+ d_reg_addr4 d_reg_addr3 d_reg_addr2 d_reg_addr1 d_reg_addr0 d_reg_wdata7 d_reg_wdata6
+ d_reg_wdata5 d_reg_wdata4 d_reg_wdata3 d_reg_wdata2 d_reg_wdata1 d_reg_wdata0] ctrl_in

alogic [d_clk d_rst_n d_early d_late d_low d_high d_harmonic d_lost d_reg_we d_reg_re
+ d_reg_addr4 d_reg_addr3 d_reg_addr2 d_reg_addr1 d_reg_addr0 d_reg_wdata7 d_reg_wdata6
+ d_reg_wdata5 d_reg_wdata4 d_reg_wdata3 d_reg_wdata2 d_reg_wdata1 d_reg_wdata0]
+ [d_reg_rdata7 d_reg_rdata6 d_reg_rdata5 d_reg_rdata4 d_reg_rdata3 d_reg_rdata2 d_reg_rdata1
+ d_reg_rdata0 d_band2 d_band1 d_band0 d_en d_pump_en d_preset d_presethi d_pfd_rst
+ d_launch_rst d_lock d_cal_fail] ctrl_vvp

aout [d_reg_rdata7 d_reg_rdata6 d_reg_rdata5 d_reg_rdata4 d_reg_rdata3 d_reg_rdata2 d_reg_rdata1
+ d_reg_rdata0 d_band2 d_band1 d_band0 d_en d_pump_en d_preset d_presethi d_pfd_rst
+ d_launch_rst d_lock d_cal_fail]
+ [reg_rdata7 reg_rdata6 reg_rdata5 reg_rdata4 reg_rdata3 reg_rdata2 reg_rdata1 reg_rdata0
+ o_band2 o_band1 o_band0 o_en o_pump_en o_preset o_presethi o_pfd_rst o_launch_rst lock cal_fail]
+ ctrl_out

* outputs into the analog side through about 1 kohm each, a small cell's drive
xrband2 o_band2 band2 sky130_fd_pr__res_generic_po w=1 l=20
xrband1 o_band1 band1 sky130_fd_pr__res_generic_po w=1 l=20
xrband0 o_band0 band0 sky130_fd_pr__res_generic_po w=1 l=20
xren o_en en sky130_fd_pr__res_generic_po w=1 l=20
xrpump_en o_pump_en pump_en sky130_fd_pr__res_generic_po w=1 l=20
xrpreset o_preset preset sky130_fd_pr__res_generic_po w=1 l=20
xrpresethi o_presethi presethi sky130_fd_pr__res_generic_po w=1 l=20
xrpfd_rst o_pfd_rst pfd_rst sky130_fd_pr__res_generic_po w=1 l=20
xrlaunch_rst o_launch_rst launch_rst sky130_fd_pr__res_generic_po w=1 l=20
.ends yanvel_ctrl_logic

* a flop input of about 2 fF
.subckt logic_input vdd vss in
xn vss in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp vdd in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends logic_input
