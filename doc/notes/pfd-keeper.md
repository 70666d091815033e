# pfd: precharge lost to the keeper at ss -40 C

With keepers of 0.42/1 um on the first-stage node of each flip-flop, the detector gave no up pulse at all at ss -40 C 1.71 V in the quick detector testbench, while the other three corners worked. The precharge path is two PMOS devices in series, and at that corner they could not pull the node above the switching point against the NMOS half of the keeper. The keeper NMOS was lengthened to 2 um, after which every corner precharges.
