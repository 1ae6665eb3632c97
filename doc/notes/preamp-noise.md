# Preamplifier noise above the plan's aim

Without a bandwidth limit the preamplifier's input-referred noise came to 0.85 mV rms at tt over about 470 MHz.

Cause: the diode-connected loads give a wide output bandwidth, and .noise integrates all of it.

Fix: one 3 by 3 um MIM unit across outp and outn sets the bandwidth near 100 MHz and brings the estimate to 0.42 mV rms at tt, 0.36 mV at ss and 0.65 mV at ff. That is still above the plan's 0.3 mV aim. The figure is an estimate from .noise of the preamplifier with the latch as its load, divided by its DC gain. It leaves out the latch's own noise, and was run in a scratch deck outside the project. At 9.375 mV a step it is below 0.07 LSB rms, and no row of the specification limits it.

With the preamplifier redesigned for offset (pair 40/1 um, regular nfet_01v8 loads of 1.5/3 um, gain 2.4), the same estimate is 0.26 mV rms at tt (0.63 mV at the outputs over a DC gain of 2.40) and 0.29 mV at ff (0.73 mV over 2.56), below the plan's 0.3 mV aim. At ss the scratch deck stops at its operating point: the kit's model check rejects the bias's 0.42/20 um start-up PMOS (Pclm negative at ss and 0 C) in an op or .noise analysis, while the transients of the benches run. The ss figure is therefore not known for this design.
