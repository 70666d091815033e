# Replica swing at the low end of vctrl

The first cell had 3 um loads. In a line run with the replica at tt_25C_1v80, the replica output sat 33 mV above vctrl at vctrl = 0.4 V (0.433 V) and the stage low level followed it, because at 350 uA a stage the pair and the tail were both in triode and the loop gain through the replica collapsed. The loads were cut to 2 um, which lowers the stage current by a third at the same vctrl. The replica then holds within 10 mV down to 0.425 V at tt and ss_125C_1v71, and down to 0.3 V at ss_m40C_1v71.
