# logic: flops with both an asynchronous set and reset

The first register block gave the sticky status bits an asynchronous reset from `rst_n` and an asynchronous set from `lost`, so that a stopped reference would show in the status without a clock. Yosys stopped in its `read_slang` front end with "multiple asynchronous loads unsupported", so the logic could not be synthesised at all.

Every flop now has one asynchronous control. The hold flops are set by `rst_n` low or `lost` high through one gate, and the lock flop is cleared by the same gate. The sticky bits are ordinary clocked flops that are set on the edges of the hold after the reference returns, and `lost` is added to status bits 1 and 4 in the read path, so they still read 1 while the reference is stopped. A second two-flop chain, cleared only by reset, tells a lost reference from a reset. Because each asynchronous control loads a constant, Icarus and the synthesised netlist agree even when `rst_n` falls while `lost` is already high.
