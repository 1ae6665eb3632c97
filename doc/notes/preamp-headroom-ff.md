# Preamplifier pair in triode at ff

With regular NMOS loads the first preamplifier's outputs sat near 0.9 V. At ff, 85 C the lvt pair's source-gate voltage falls to about 0.34 V, so the pair left saturation and the gain fell to 0.5.

Cause: the diode-load VGS sets the output common mode, and a high one leaves the PMOS pair no drain headroom at the fast, hot corner.

First fix: nfet_01v8_lvt loads of 1/2 um put the outputs near 0.75 V and left the pair about 0.18 V at ff, with a gain of 1.3 to 1.8 over the corners.

## Since the offset redesign

The offset redesign (see "Comparator offset was 1.4 LSB sigma") made the pair 40/1 um and put its well on vdda, whose body effect raises its threshold, and with it the tail, by about 0.1 V at ff. It also went back to regular nfet loads, which match better than lvt and whose threshold tracks the StrongARM's regular input pair, first at 1.5/3 um and then, for the whole-tail case below, at 2.5/3, 3/3 and now 5/3 um.

With both inputs at vcm the pair now keeps ample headroom at every corner. `op` of bias, preamp and the latch in precharge (schematic, scratch deck with the sign-off runs' model set, loads 5/3 um as in commit 294a437):

| corner | tail current | tail node | outputs | pair VSD | pair VDSAT | tail device VSD / VDSAT |
|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 10.0 uA | 1.213 V | 0.697 V | 0.515 V | 0.079 V | 0.587 / 0.191 V |
| ss, 1.62 V, 0 C | 7.8 uA | 1.282 V | 0.707 V | 0.576 V | 0.065 V | 0.338 / 0.154 V |
| ff, 1.98 V, 85 C | 13.9 uA | 1.102 V | 0.689 V | 0.413 V | 0.105 V | 0.878 / 0.259 V |
| ff, 1.62 V, 85 C | 13.1 uA | 1.044 V | 0.683 V | 0.361 V | 0.106 V | 0.576 / 0.255 V |

The gain is 1.29, 1.20 and 1.43 at tt, ss and ff (noise bench). The comparator resolves 1 mV in 2.82, 4.19 and 1.95 ns at tt, ss and ff (`signoff sim signoff/datsplice.toml comparator --corner tt,ss,ff` on commit 294a437, schematic). Lowering the outputs further costs the StrongARM its speed: with lvt loads of 6/3 um (outputs 0.57 V at tt) it made no decision within 20 ns at ss.

The tighter case is a top plate far below vcm, where one side carries the whole tail. At ff, 1.62 V, 85 C with the top plate at 0.1 V the pair is in triode even with 5/3 um loads (VSD 32 mV); it is saturated with the whole tail for a top plate above about 0.37 V. What that costs in settling, and why the loads stop at 5/3 um, is in "Preamplifier pair in triode slowed the top plate".
