# Launcher stuck at the operating point

With the operating point found by gmin stepping alone (`.option noopiter`, used because the first Newton step could overflow the voltage term of an xhigh_po resistor's model), the open-loop run of the loop bench at ss_m40C_1v71 settled with x high and every phase high. The reference then set an x that was already set, ph9 never rose, and no launch reached b, so the run was repeated with longer and longer stop times. This is the stuck state of the second review's launcher case, met here at power-up of a bench. Every bench now holds `launch_rst` high through the operating point and releases it 0.4 ns before the first reference edge, as the sequencer does at reset, and the launch goes through at every corner.
