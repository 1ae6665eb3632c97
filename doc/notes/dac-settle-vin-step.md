# dac_settle read the first decision after vin had moved

At the crossings with ss transistors and 1.62 V (85 C, and 0 C with passives low) dac_settle printed 7.6 mV and 5.9 mV for the first decision after track at vin = 0, while every other corner gave about 0.1 mV.

Cause: the deck takes the settled value 76 ns after the step, and moved vin to 1.2 V for the next track phase at 1168 ns. At ss with 1.62 V cnv rises at 1093.2 ns, so the settled reading fell at 1169.2 ns, just after the vin step. The step couples through the input gates, which are off, onto the bottom plates, and the top plate showed a 7.5 mV glitch at that instant. The waveform itself was flat to 0.1 mV from 16 ns after cnv to the vin step.

Fix: vin now moves just after the clock edge that starts each track phase (1050.3 and 1170.3 ns), after the last reading of the step before at every corner. The circuit is unchanged.
