# Preamplifier noise above the plan's aim

Without a bandwidth limit the preamplifier's input-referred noise came to 0.85 mV rms at tt over about 470 MHz.

Cause: the diode-connected loads give a wide output bandwidth, and .noise integrates all of it.

Fix: one 3 by 3 um MIM unit across outp and outn sets the bandwidth near 100 MHz and brings the estimate to 0.42 mV rms at tt, 0.36 mV at ss and 0.65 mV at ff. That is still above the plan's 0.3 mV aim. The figure is an estimate from .noise of the preamplifier with the latch as its load, divided by its DC gain. It leaves out the latch's own noise, and was run in a scratch deck outside the project. At 9.375 mV a step it is below 0.07 LSB rms, and no row of the specification limits it.
