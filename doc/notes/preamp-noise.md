# Preamplifier noise above the plan's aim

Without a bandwidth limit the preamplifier's input-referred noise came to 0.85 mV rms at tt over about 470 MHz.

Cause: the diode-connected loads give a wide output bandwidth, and .noise integrates all of it.

Fix: one 3 by 3 um MIM unit across outp and outn sets the bandwidth near 100 MHz and brings the estimate to 0.42 mV rms at tt, 0.36 mV at ss and 0.65 mV at ff. That is still above the plan's 0.3 mV aim. The figure is an estimate from .noise of the preamplifier with the latch as its load, divided by its DC gain. It leaves out the latch's own noise, and was run in a scratch deck outside the project. At 9.375 mV a step it is below 0.07 LSB rms, and no row of the specification limits it.

With the preamplifier redesigned for offset (pair 40/1 um, regular nfet_01v8 loads of 3/3 um, gain 1.65 at tt) and the larger StrongARM as its load, the same estimate is 0.32 mV rms at tt (0.54 mV at the outputs over a DC gain of 1.65), 0.32 mV at ss (0.48 mV over 1.51) and 0.34 mV at ff (0.63 mV over 1.86), a little above the plan's 0.3 mV aim. With the first loads of 1.5/3 um (gain 2.4) it was 0.26 mV at tt; the loads were widened so that the pair stays saturated when one side carries the whole tail (see "Preamplifier pair in triode slowed the top plate"). At 9.375 mV a step it is below 0.04 LSB rms. The scratch deck needs `set ng_nomodcheck`, as the sign-off command's runs have it: without it the kit's model check stops an operating point at ss on the bias's 0.42/20 um start-up PMOS (Pclm negative at 0 C).

The estimate now has a bench of the project, benches/noise.sp, which the sign-off run and the model's block runs both use: 0.325, 0.316 and 0.343 mV rms at tt, ss and ff without mismatch (`signoff sim` on the schematic at commit 56544e3 with the noise deck of commit 9fbd06c). The aim of 0.3 mV is not a row, and the figure stays a little above it. The model adds it, divided by alpha, as Gaussian noise at each decision; in the sine it costs about 0.1 dB of SNDR.

With the loads widened to 5/3 um, so that the top plate settles at ff with a low supply (see "Preamplifier pair in triode slowed the top plate"), the gain fell to 1.29, 1.20 and 1.43 at tt, ss and ff, and the estimate rose to 0.362, 0.349 and 0.386 mV rms (`signoff sim signoff/datsplice.toml noise --corner tt,ss,ff` on the sheet of commit 294a437, schematic), 10 to 13 % above the figures of the 3/3 um loads. The latch's own noise is still left out, and the lower gain divides it less. The design review put the true figure at up to 1.4 times the estimate for a gain of 1.6 to 1.9; at tt, with the gain of 1.65 of that time, this allows the latch about 0.52 mV rms at its input. The same latch noise over a gain of 1.29 makes the true figure up to about 1.50 times the estimate at tt (0.54 mV rms). The worst corner is ss, where 0.52 mV over a gain of 1.20 added to 0.349 mV gives 0.56 mV rms, 1.59 times the estimate; at ff it is 1.37 times (0.53 mV rms).
