# Preamplifier pair in triode at ff

With regular NMOS loads the preamplifier outputs sat near 0.9 V. At ff, 85 C the lvt pair's source-gate voltage falls to about 0.34 V, so the pair left saturation and the gain fell to 0.5.

Cause: the diode-load VGS sets the output common mode, and a high one leaves the PMOS pair no drain headroom at the fast, hot corner.

Fix: nfet_01v8_lvt loads (W = 1 um, L = 2 um) put the outputs near 0.75 V and leave the pair about 0.18 V at ff. This caps the preamplifier gain near 1.3 to 1.8 over the corners, lower than the plan expected from long loads. The latch still resolves 1 mV (schematic, comparator bench at tt, ss and ff).
