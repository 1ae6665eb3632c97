# Preamplifier pair in triode slowed the top plate

## First redesign

With the first offset redesign (pair 40/1 um, regular nfet loads of 1.5/3 um, gain 2.4), dac_settle missed its 2.3 mV: 2.54 mV at tt and 2.75 mV at ff for the first decision after track at vin = 1.2 V, and 2.46 mV and 2.61 mV for the b6 step (`signoff sim signoff/datsplice.toml dac_settle --corner CORNER`, extracted DAC core). At the crossings it reached 6.36 mV at ss with 1.62 V and 85 C and 6.33 mV at ff with passives high (`make crossings`).

The waveform at tt shows it. When b6 falls the top plate drops to 0.098 V and then creeps up by 14 mV over 70 ns (0.1097 V 16 ns after the step, 0.1118 V at 76 ns). Over the same time the preamplifier's tail rises from 0.92 V to 1.00 V and outp from 0.89 V to 0.98 V.

Cause: with the top plate far below vcm the whole 10 uA tail flows through MI1 into its diode load, which needs 0.98 V at that current, while the tail sits only 0.9 V above the top plate. MI1 is left with 20 mV across it, deep in triode, and its whole channel (40 um2 of gate) then ties outp and the tail to the floating top plate. outp settles with the load's transconductance against that capacitance, and the top plate follows it. The old 8/0.5 um pair had a tenth of the gate area, so the same effect was small.

Attempts 1 to 3 were each run on a scratch copy of the dac_settle deck with the preamp sizes changed in its netlist, at tt, ff and ss with 1.62 V and 85 C (b6 step and first decision at 1.2 V); attempt 4 and the last figures of attempt 3 come from `signoff sim` on a copy of the project with those sizes, and from `make crossings`. These figures come from the dac_settle deck of that time, which left the latch off the preamplifier:

| attempt | preamp | worst error | offset sigma at tt |
|---|---|---|---|
| 1 | loads 2/3 um | 0.66 mV tt, 2.50 mV ff, 2.52 mV ss hot | not run |
| 2 | pair 20/1 um, loads 2/3 um | 0.21 mV tt, 0.42 mV ff, 0.70 mV ss hot, 0.83 mV ff passives high | 0.433 LSB |
| 3 | loads 2.5/3 um, StrongARM regeneration NMOS 4/0.3 um and PMOS 2/0.3 um | 0.21 mV tt, 1.60 mV ff, 1.00 mV ss hot, 1.76 mV ff passives high, 2.21 mV ff with 1.62 V | 0.342 LSB |
| 4 | as 3 with loads 3/3 um | 0.17 mV tt, 0.50 mV ss, 0.93 mV ff, 1.50 mV ff with 1.62 V | 0.345 LSB |

Attempt 1 lowered the load's voltage at 10 uA too little at ff. Attempt 2 settles best, but halving the pair's area raised the offset to 0.433 LSB at tt, where a mean plus three sigma no longer stays within the plan's 1.25 LSB reach. Attempt 3 keeps the 40 um2 pair, widens the loads and makes up for the preamplifier's lower gain with larger StrongARM regeneration devices, whose mismatch dominated what remained of the offset. Attempt 4 widens the loads once more (outputs 0.75 V at tt, gain 1.7), which costs the offset almost nothing, because the latch's share of it is now small.

Attempts 3 and 4 were taken to keep the pair saturated with the whole tail on one side. They did not. With 3/3 um loads and the top plate at 0.1 V the pair carries the whole tail with 43 mV across it at tt and 20 mV at ff, 1.62 V, 85 C, where the constant-gm tail has risen to 13.1 uA at rest and 13.3 uA with the whole of it on one side (operating points below). The wider loads only made the slow part smaller and faster, so the error fell without its cause going away, and ff with 1.62 V stayed at 1.50 mV, 65 % of the limit.

## Second redesign: loads 5/3 um

### Figures before

At commit 3a66af5 (`signoff sim signoff/datsplice.toml dac_settle --corner CORNER`, schematic cells with the extracted DAC core; each run also prints the crossing rows at its corner):

| dac_settle (mV) | tt | ss | ff | ff, 1.62 V | ss, 85 C |
|---|---|---|---|---|---|
| deck as it was | 0.172 | 0.499 | 0.929 | 1.498 | 0.619 |
| with the latch on the preamplifier (commit 92bae01) | 0.172 | 0.499 | 1.051 | 1.680 | 0.619 |

The latch's input capacitance, held in precharge, made the slow part slower. At ff with 1.62 V the worst steps are the first decision at vin = 1.2 V (1.680 mV) and the b6 step (1.562 mV); every other step stays under 0.13 mV, and the tap steps at ss (0.50 mV) and at ss, 85 C (0.62 mV) come from the string.

A diagnostic run of the ff, 1.62 V deck of commit 92bae01, with the loads made lvt 40/3 um so that the pair stays saturated (a scratch copy, not a candidate: such wide loads cut the gain to 0.75 at tt), read 0.098 mV, with 0.014 mV on the b6 step and 0.017 mV on the first decision. The DAC alone settles to about 0.1 mV there; the rest of the 1.68 mV is the pair's triode.

### Operating point of the pair with the whole tail on one side

`op` of bias, preamp and the latch in precharge, inp at 0.1 V and inn at vcm, at ff, 1.62 V, 85 C (schematic, scratch deck with the sign-off run's model set):

| loads | tail | tail node | outp | VSG | VSD | VDSAT | drain-gate capacitance |
|---|---|---|---|---|---|---|---|
| 3/3 um (before) | 13.3 uA | 0.881 V | 0.861 V | 0.781 V | 0.020 V | 0.329 V | 125 fF |
| 5/3 um (now) | 13.3 uA | 0.801 V | 0.769 V | 0.701 V | 0.032 V | 0.251 V | 93 fF |

VDSAT in triode is the model's value at that VSG. A sweep of the drain voltage with the whole tail in the pair puts the edge of saturation there at a drain of about 0.52 V (|VTH| near 0.48 V with the well on vdda), so the loads would have to hold the outputs near 0.5 V at rest to keep the pair saturated down to a top plate of 0.1 V. With 5/3 um loads the pair is saturated with the whole tail for a top plate above about 0.37 V (at 0.40 V: VSD 0.165 V against VDSAT 0.138 V) and in triode below it.

### Attempts

Attempts 5 and 6 each ran dac_settle and track, then comparator, noise, startup and weights, then offset with 30 samples, all at tt, ss and ff (`signoff sim signoff/datsplice.toml BENCHES --corner tt,ss,ff`, schematic cells with the extracted DAC core, benches of commit 92bae01).

Attempt 5: nfet_01v8_lvt loads of 6/3 um, chosen from operating points to bring the outputs down (0.57 V at tt, gain 1.25) and the pair nearly saturated with the whole tail (VSD 75 mV against a VDSAT of 0.17 V at ff, 1.62 V, 85 C, drain-gate capacitance 13 fF). dac_settle read 0.172, 0.500 and 0.114 mV at tt, ss and ff, 0.111 mV at ff with 1.62 V and 0.619 mV at ss, 85 C, noise 0.329, 0.318 and 0.352 mV. But the StrongARM's regular nfet pair, at 0.57 V instead of 0.75 V, resolved 1 mV in 14.6 ns at tt and 7.5 ns at ff, and made no decision within 20 ns at ss; the offset bench found no decision in 42 of its 90 samples. Rejected.

Before attempt 6 the load width was chosen from a scratch sweep: the comparator deck at tt and ss and the dac_settle deck at ff with 1.62 V, from the run folders of attempt 5, with the preamp's subcircuit replaced (schematic cells with the extracted DAC core):

| loads | comparator tt (ns) | comparator ss (ns) | dac_settle ff, 1.62 V (mV) |
|---|---|---|---|
| nfet_01v8 4/3 um | 2.43 | 3.62 | 0.680 |
| nfet_01v8 5/3 um | 2.82 | 4.19 | 0.305 |
| nfet_01v8 6/3 um | 3.21 | 4.78 | 0.159 |
| nfet_01v8_lvt 3/3 um | 5.32 | 8.69 | 0.467 |
| nfet_01v8_lvt 4/3 um | 7.87 | 13.34 | 0.133 |
| nfet_01v8_lvt 5/3 um | 10.91 | 18.88 | 0.113 |

Regular loads keep the outputs where the StrongARM's regular pair needs them and track its threshold over the corners; lvt loads give up the comparator first. 5/3 um leaves twice the dac_settle error of 6/3 um (0.31 against 0.16 mV, both far under 1.15 mV) but keeps more gain (1.29 against 1.20 at tt), so less noise and offset.

Attempt 6 (the design now): nfet_01v8 loads of 5/3 um, pair and tail unchanged. Figures from the runs above on the sheet of commit 294a437:

| figure | tt | ss | ff | ff, 1.62 V | ss, 85 C |
|---|---|---|---|---|---|
| dac_settle (mV) | 0.172 | 0.499 | 0.139 | 0.305 | 0.619 |
| of which b6 step / first decision at 1.2 V (mV) | 0.011 / 0.000 | 0.005 / 0.008 | 0.139 / 0.138 | 0.289 / 0.305 | 0.054 / 0.048 |
| track (mV) | 0.005 | 0.680 | 0.0002 | | |
| comparator resolve (ns) | 2.82 | 4.19 | 1.95 | | |
| offset sigma, 30 samples (LSB) | 0.359 | 0.369 | 0.353 | | |
| offset mean (LSB) | -0.024 | 0.021 | -0.099 | | |
| preamplifier gain (offset bench) | 1.24 to 1.35 | 1.13 to 1.25 | 1.39 to 1.48 | | |
| noise estimate (mV rms) | 0.362 | 0.349 | 0.386 | | |
| alpha | 0.850 | 0.865 | 0.827 | | |
| startup (us) | 0.001 | 0.095 | 0 | | |

Every dac_settle figure is under the 1.15 mV aim, the worst (ss, 85 C) being the string's tap step, which the preamplifier does not touch. The pair is still in triode at ff, 1.62 V, 85 C with the top plate at 0.1 V, but there its triode now costs about 0.2 mV over the DAC's own 0.1 mV. A mean plus three sigma of the offset stays within 1.16 LSB (1.13 before), inside the plan's 1.25 LSB. The noise estimate rose by 10 to 13 %, because the gain fell from 1.65 to 1.29 at tt; the latch's own noise, which the estimate leaves out, is divided by that lower gain. The comparator is 0.5 to 1.2 ns slower, well within 10 ns.

The convert bench (`signoff sim signoff/datsplice.toml convert --corner tt,ss,ff`, same sheets, schematic cells with the extracted DAC core) converted all 16 inputs to their codes at tt, ss and ff, with the top plate down to 0.080, 0.076 and 0.106 V and 68.6 uW at tt.

The crossings (`signoff sim crossings/crossings.toml comparator dac_settle track` with the five crossings as corners, same sheets, schematic cells with the extracted DAC core) gave dac_settle 0.619, 0.305, 0.097, 0.088 and 0.507 mV at ss hot, ff with 1.62 V, ff cold, ss with passives low and ff with passives high, the comparator 3.16 ns at worst (ss hot) and track 0.168 mV at worst (ss hot).
