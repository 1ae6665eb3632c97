# Preamplifier pair in triode slowed the top plate

With the first offset redesign (pair 40/1 um, regular nfet loads of 1.5/3 um, gain 2.4), dac_settle missed its 2.3 mV: 2.54 mV at tt and 2.75 mV at ff for the first decision after track at vin = 1.2 V, and 2.46 mV and 2.61 mV for the b6 step (`signoff sim signoff/datsplice.toml dac_settle --corner CORNER`, extracted DAC core). At the crossings it reached 6.36 mV at ss with 1.62 V and 85 C and 6.33 mV at ff with passives high (`make crossings`).

The waveform at tt shows it. When b6 falls the top plate drops to 0.098 V and then creeps up by 14 mV over 70 ns (0.1097 V 16 ns after the step, 0.1118 V at 76 ns). Over the same time the preamplifier's tail rises from 0.92 V to 1.00 V and outp from 0.89 V to 0.98 V.

Cause: with the top plate far below vcm the whole 10 uA tail flows through MI1 into its diode load, which needs 0.98 V at that current, while the tail sits only 0.9 V above the top plate. MI1 is left with 20 mV across it, deep in triode, and its whole channel (40 um2 of gate) then ties outp and the tail to the floating top plate. outp settles with the load's transconductance at 10 uA against that capacitance, a time constant of about 5 ns, and the top plate follows it. The old 8/0.5 um pair had a tenth of the gate area, so the same effect was small.

Attempts 1 to 3 were each run on a scratch copy of the dac_settle deck with the preamp sizes changed in its netlist, at tt, ff and ss with 1.62 V and 85 C (b6 step and first decision at 1.2 V); attempt 4 and the last figures of attempt 3 come from `signoff sim` on a copy of the project with those sizes, and from `make crossings`:

| attempt | preamp | worst error | offset sigma at tt |
|---|---|---|---|
| 1 | loads 2/3 um | 0.66 mV tt, 2.50 mV ff, 2.52 mV ss hot | not run |
| 2 | pair 20/1 um, loads 2/3 um | 0.21 mV tt, 0.42 mV ff, 0.70 mV ss hot, 0.83 mV ff passives high | 0.433 LSB |
| 3 | loads 2.5/3 um, StrongARM regeneration NMOS 4/0.3 um and PMOS 2/0.3 um | 0.21 mV tt, 1.60 mV ff, 1.00 mV ss hot, 1.76 mV ff passives high, 2.21 mV ff with 1.62 V | 0.342 LSB |
| 4 | as 3 with loads 3/3 um | 0.17 mV tt, 0.50 mV ss, 0.93 mV ff, 1.50 mV ff with 1.62 V | 0.345 LSB |

Attempt 1 lowered the load's voltage at 10 uA too little at ff. Attempt 2 settles best, but halving the pair's area raised the offset to 0.433 LSB at tt, where a mean plus three sigma no longer stays within the plan's 1.25 LSB reach. Attempt 3 keeps the 40 um2 pair and widens the loads, which keeps the pair saturated with the whole tail on one side (outputs 0.77 V at tt, gain 1.8); the preamplifier's lower gain is made up by larger StrongARM regeneration devices, whose mismatch dominated what remained of the offset. It met every corner, but the crossings run of its commit (93c32fc) left only 4 % of margin at ff with 1.62 V and 85 C. Attempt 4 widens the loads once more (outputs 0.75 V at tt, gain 1.7), which costs the offset almost nothing, because the latch's share of it is now small.

Fix: attempt 4. Its sign-off and crossings figures are in the README and in the crossings table. The ff corners remain the closest to the limit, because the pair's threshold and with it the tail are lowest there.
