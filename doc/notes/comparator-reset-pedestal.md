# Reset pedestal swallowed the 1 mV comparator step

At ff the comparator bench put -0.18 mV at the comparator input where +1 mV was meant. The comparator decided correctly for what it saw, and the bench printed 20 ns as a wrong decision.

Cause: when the top-plate reset NMOS opens, its charge leaves the top plate 0.5 to 1.3 mV below vcm, and the 16 units divide a bottom-plate step by alpha.

Fix: the bench first runs a short transient to measure the pedestal and alpha, then sets both 1 mV steps by alterparam so that the comparator input itself is plus or minus 1.00 mV. It prints those inputs as input_rise_mv and input_fall_mv. In the converter the same pedestal is an offset of about 0.1 LSB, which the datasheet will report before trim.
