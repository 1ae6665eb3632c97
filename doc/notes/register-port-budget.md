# Register flow: switch outputs missed their 2 ns budget at the slow corner

The first run of the stock flow on sar_logic missed setup on sel[7] by 0.28 ns at ss_n40C_1v60
with the 5 % derate. The SDC gave the DAC's switch outputs (trk, b6 to b3, sel) an output delay of
38 ns against the clk port, so clock to output and the tap decode had 2 ns.

Cause: the clock tree takes about 0.46 ns at that corner, and a port budget counted from the clk
port charges it to the register's outputs. The port buffers that buffer_ports chose by default
(clkdlybuf4s15_1) took another 0.38 ns.

Fix: the budgets count from the registers' mean clock arrival once the tree is built, as the
sign-off manual's timing page describes (the SDC sources its sdc.tcl and uses at_mean_arrival).
The flow skips its own repair after the tree and repairs in flow/post_cts.tcl against the same
SDC, and the port buffers are buf_2. The routed register then has 0.134 ns of slack at the slow
pair and 0.113 ns at the fast pair. Note that the clock tree's delay now falls outside the 2 ns:
the DAC's switch outputs change up to about 0.5 ns later after the clk edge than the budget
alone says, which the 4 ns between the 16 ns settling window and the latch edge covers.

A 2 um core margin also put the met3 pins on the right edge against the via stack of the last
met4 power stripe, and detailed routing took 21 iterations (167 s). A 5 um margin routes in 19 s.
