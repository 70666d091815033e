# Upper end of the control range

With only the static swing checks (replica and stage levels within 10 mV), the control range at ss_m40C_1v71 ran up to 1.075 V. There the tail current was about 10 uA, the loads were in weak inversion and band 0 took 6.1 ns a stage, so the delay gain grew by more than ten times across the range. The line bench now also ends the range where the tail current falls to a quarter of its value at the fast end. Because the delay gain times the pump current scales about as one over the load overdrive, this holds that product within about 2x. The range is then 0.3 to 0.7 V at ss_m40C_1v71 and 0.425 to 0.9 V at tt_25C_1v80.
