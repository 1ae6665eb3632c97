# Register synthesis: open tie pin and undriven nets

The SPICE writer refused the first gate netlist because the LO pin of a conb_1 tie cell was unconnected, and Yosys's `check -assert` reported 21 nets used without a driver.

Cause: hilomap leaves the spare output of conb_1 open. Yosys did not know the kit cells' pin directions, so every cell output looked like an input.

Fix: synth.tcl reads the Liberty with `read_liberty -lib` before the check. The first fix also gave the spare tie pin a wire of its own for the hand-made SPICE writer. That writer is retired: Yosys's own `write_spice` now writes the netlist and gives the open tie pin a node of its own (`_NC0`), which the cell's resistor holds at its rail.
