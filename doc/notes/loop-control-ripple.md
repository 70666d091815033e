# Control ripple in the first locked loop

The first closed loop at tt_25C_1v80 (loop bench, band 2) locked with a detector error of 24.3 ps, but the ripple figure was 108.7 ps against the 5 ps that the specification holds at the slow corner. Within a reference cycle vbp (tied to vctrl) moved by 1.8 mV and vbn by 6.0 mV, weighted by 5.5 ns/V and -18.1 ns/V for the ten stages.

Two causes were found in the waveforms. vctrl stepped by about 1.5 mV at every reference edge, up on the rising edge and down on the falling one, because the inputs of the vc_window strongarm latches sat directly on vctrl and their gate charge differs between precharge and evaluation. vbn dipped by about 5 mV at every launch and clear, because the input stage's tail node follows the rail-to-rail x edges and couples into vbn through the tail device's gate overlap.

The comparators now see vctrl through about 53 kohm and 1 pF, and the input stage's tail gate is fed from vbn through about 53 kohm and 0.5 pF, so each kick stays on its own node. Both time constants are several reference periods, far slower than the loop needs from either path.
