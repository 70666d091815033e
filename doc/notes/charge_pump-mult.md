# charge_pump: mult on a kit transistor does not scale its current

The first pump sized its weighted legs and its mirror with `mult` on the PDK transistors. The pfdcp bench at tt gave 28 uA for every band code and a reference current that did not follow the unit count. In this PDK the `mult` parameter of `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8` only scales the mismatch term, and the inner device is never multiplied. Every leg was therefore one unit. The legs are now written as one device of `k` fingers with `w` equal to `k` unit widths, which the model does scale. Note that the same holds for any other block that relies on `mult`.
