# share_gen: start and end delays far too long

The first delay elements discharged about 130 fF of MOS capacitance through a 0.42/8 um NMOS. In the share generator testbench the share started 20 ns after the reference edge at tt and did not appear within the period at ss 125 C. The long device passes only a few hundred nanoamps near threshold, so the delay was five times the estimate. The pull-down was shortened to 3 um and the capacitors cut to about 45 fF and 35 fF. The share now starts 2.4 ns after the reference edge at ff -40 C and 5.3 ns at ss 125 C, and lasts 1.6 ns to 3.5 ns, ending 8.8 ns after the edge at the slowest corner.
