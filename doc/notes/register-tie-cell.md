# Register synthesis: open tie pin and undriven nets

The SPICE writer refused the first gate netlist because the LO pin of a conb_1 tie cell was unconnected, and Yosys's `check -assert` reported 21 nets used without a driver.

Cause: hilomap leaves the spare output of conb_1 open. Yosys did not know the kit cells' pin directions, so every cell output looked like an input.

Fix: synth.tcl gives the spare tie pin a wire of its own, and reads the Liberty with `read_liberty -lib` before the check.
