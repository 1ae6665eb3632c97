# Comparator offset was 1.4 LSB sigma

The offset row holds the comparator's offset, referred to vin, at a sigma of at most 0.5 LSB (4.7 mV) over 30 fixed-seed mismatch samples at tt, ss and ff. The offset bench (`benches/offset.sp`) finds it by bisection on the level of 16 DAC units' bottom plate, each trial after a 100 mV decision of the other sign, inside one ngspice run a sample.

## Baseline

The first comparator: preamplifier pair pfet_01v8_lvt 8/0.5 um with nfet_01v8_lvt diode loads of 1/2 um, and a StrongARM whose input pair was nfet_01v8_lvt 1/0.15 um and whose cross-coupled NMOS were 1/0.15 um. Run with the offset bench on the sheets of that design (`signoff sim signoff/datsplice.toml offset --corner tt`, 30 samples, from a copy of the project with the earlier preamp and latch sheets and the first version of the bench, which had a bare reset switch on the top plate):

| corner | offset sigma | range over 30 samples | preamp gain |
|---|---|---|---|
| tt | 1.44 LSB (13.5 mV) | -27.9 to +25.7 mV | 1.71 to 1.84 |

Cause: the StrongARM's input pair has 0.15 um2 a device. With the kit's mismatch coefficient for nfet_01v8_lvt (5.5 mV um) that is 14 mV sigma of threshold difference, and the preamplifier divides it only by its gain of 1.7 to 1.8. The lvt loads of 2 um2 add 3.9 mV sigma of threshold difference, scaled by the ratio of load to pair transconductance.

## Redesign: met

Budget: 0.5 LSB at vin is 4.7 mV; the top plate sees alpha (0.82 to 0.86) of it, so about 4 mV sigma at the comparator input, split between the preamplifier and the latch divided by the preamplifier's gain.

Attempt 1 (recorded here with its figures; the first of the redesign):

- Preamplifier pair: pfet_01v8_lvt W=40 L=1 um as four fingers, 40 um2 a device, 1.7 mV sigma (10.9 mV um). Its well is on vdda rather than on the tail: the body effect raises its threshold and with it the tail, which keeps the pair's drain-source voltage above saturation at ff, where the threshold is lowest.
- Preamplifier loads: regular nfet_01v8 diodes of 1.5/3 um, which match better than lvt (3.4 mV um, 1.6 mV sigma), outputs near 0.85 V, gain 2.2 to 2.6.
- StrongARM input pair: regular nfet_01v8 8/0.5 um, 4 um2, 1.7 mV sigma before the gain of the preamplifier; the regular threshold suits the preamplifier's output level.
- StrongARM cross-coupled NMOS: 2/0.3 um; PMOS 1/0.15 um as before.

It met the offset row (0.341, 0.356 and 0.338 LSB at tt, ss and ff, 30 samples each, `signoff sim signoff/datsplice.toml offset --corner CORNER`), but its pair went into triode when one side carried the whole tail and dac_settle missed (see "Preamplifier pair in triode slowed the top plate").

Attempt 2: the loads widen to 2.5/3 um, so that the pair stays saturated in that case (outputs 0.77 V at tt, gain 1.5 to 2.1), and the StrongARM's regeneration devices grow, NMOS to 4/0.3 um (3.1 mV sigma against 4.4) and PMOS to 2/0.3 um (7.6 mV against 15), to make up for the lower gain. It gave 0.342, 0.351 and 0.338 LSB at tt, ss and ff, and met dac_settle, with 4 % of margin left at ff with 1.62 V.

Attempt 3: the loads widen once more, to 3/3 um (outputs 0.75 V at tt). Figures from `signoff run signoff/datsplice.toml` on a clean clone of commit d9c55d5 (30 fixed-seed samples a corner, schematic cells):

| corner | offset sigma | mean | range over 30 samples | preamp gain |
|---|---|---|---|---|
| tt | 0.345 LSB (3.2 mV) | -0.035 LSB | -9.3 to +5.0 mV | 1.56 to 1.74 |
| ss | 0.354 LSB (3.3 mV) | 0.011 LSB | -8.8 to +5.5 mV | 1.40 to 1.60 |
| ff | 0.340 LSB (3.2 mV) | -0.109 LSB | -10.0 to +4.2 mV | 1.79 to 1.93 |

A mean plus three sigma stays within 1.13 LSB at every corner, inside the plan's 1.25 LSB reach. These runs use the bench's 100 ps largest time step; against 50 ps it moved single samples by at most one 0.0625 mV step of the bisection, and it brought a sample from about 10 s to 6 s of one core.

A sigma estimated from 30 samples is uncertain by about 13 % (one standard error), so the margin to 0.5 LSB is about three standard errors at every corner. An earlier run of attempt 1, with the bench's bare reset switch and 6 fF of top-plate wiring, gave 0.416, 0.433 and 0.414 LSB at tt, ss and ff; the added devices draw a different sequence of mismatch values, which is within that uncertainty.

The price is input capacitance: the 40 um2 pair loads the top plate, and alpha fell from 0.940 to 0.850 at tt and from 0.926 to 0.827 at ff (capacitors low), against the row's 0.8, with the extracted DAC core in the same run. The comparator resolves 1 mV in 2.03 ns at tt and 3.02 ns at ss (comparator bench), against 10 ns.

Attempt 4 (the design now): the loads widen to 5/3 um, because with 3/3 um the pair still went into triode with the whole tail on one side at ff, 1.62 V, 85 C, and slowed the top plate (see "Preamplifier pair in triode slowed the top plate"). The gain falls to 1.29 at tt, and the load and latch shares of the offset grow with it. Figures from `signoff sim signoff/datsplice.toml offset --corner tt,ss,ff --samples 30` on the sheet of commit 294a437 (schematic cells):

| corner | offset sigma | mean | range over 30 samples | preamp gain |
|---|---|---|---|---|
| tt | 0.359 LSB (3.4 mV) | -0.024 LSB | -8.8 to +5.7 mV | 1.24 to 1.35 |
| ss | 0.369 LSB (3.5 mV) | 0.021 LSB | -8.3 to +6.3 mV | 1.13 to 1.25 |
| ff | 0.353 LSB (3.3 mV) | -0.099 LSB | -9.6 to +4.8 mV | 1.39 to 1.48 |

A mean plus three sigma stays within 1.16 LSB. The comparator resolves 1 mV in 2.82, 4.19 and 1.95 ns at tt, ss and ff, and alpha is 0.850, 0.865 and 0.827 (same commit, comparator and weights benches, the latter on the extracted DAC core).

Helpers explored other sizes in scratch runs before attempt 1; their records were lost when the machine they ran on was shut down, so none of their figures is quoted and none counts as a recorded attempt.

## Systematic offset

Without mismatch the offset bench reads +0.010, +0.057 and -0.063 LSB at tt, ss and ff (`signoff sim signoff/datsplice.toml offset --corner CORNER --samples 0` on commit d9c55d5). The bench carries the drawn core's reset group (reset NMOS, the dummy and its inverter) and its top-plate wiring as capacitors taken from the core's extraction (12.8 fF to the substrate, 1.8 fF to rst_top, 0.73 fF to rst_b), and its pedestal is -0.07, -0.41 and +0.48 mV. The weights deck on the extracted core, which holds the real reset group and no comparator, reads -0.005, -0.047 and +0.070 LSB at the same corners (sign-off run of commit d9c55d5); the two decks measure the same pedestal with opposite sign conventions, and agree within 0.02 LSB. The comparator itself therefore adds little, and the converter's systematic offset stays under 0.1 LSB at every corner. The earlier 2 mV at the top plate was the reset pedestal without the dummy (see "Reset pedestal set a uniform offset of -0.2 LSB" in the design notes).
