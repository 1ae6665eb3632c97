# Comparator offset was 1.4 LSB sigma

The offset row holds the comparator's offset, referred to vin, at a sigma of at most 0.5 LSB (4.7 mV) over 30 fixed-seed mismatch samples at tt, ss and ff. The offset bench (`benches/offset.sp`) finds it by bisection on the level of 16 DAC units' bottom plate, each trial after a 100 mV decision of the other sign, inside one ngspice run a sample.

## Baseline

The first comparator: preamplifier pair pfet_01v8_lvt 8/0.5 um with nfet_01v8_lvt diode loads of 1/2 um, and a StrongARM whose input pair was nfet_01v8_lvt 1/0.15 um and whose cross-coupled NMOS were 1/0.15 um. Run with the offset bench on the sheets of that design (`signoff sim signoff/datsplice.toml offset --corner tt`, 30 samples, from a copy of the project with the earlier preamp and latch sheets and the first version of the bench, which had a bare reset switch on the top plate):

| corner | offset sigma | range over 30 samples | preamp gain |
|---|---|---|---|
| tt | 1.44 LSB (13.5 mV) | -27.9 to +25.7 mV | 1.71 to 1.84 |

Cause: the StrongARM's input pair has 0.15 um2 a device. With the kit's mismatch coefficient for nfet_01v8_lvt (5.5 mV um) that is 14 mV sigma of threshold difference, and the preamplifier divides it only by its gain of 1.7 to 1.8. The lvt loads of 2 um2 add 3.9 mV sigma of threshold difference, scaled by the ratio of load to pair transconductance.

## Redesign (first recorded attempt): met

Budget: 0.5 LSB at vin is 4.7 mV; the top plate sees alpha (0.82 to 0.86) of it, so about 4 mV sigma at the comparator input, split between the preamplifier and the latch divided by the preamplifier's gain.

- Preamplifier pair: pfet_01v8_lvt W=40 L=1 um as four fingers, 40 um2 a device, 1.7 mV sigma (10.9 mV um). Its well is on vdda rather than on the tail: the body effect raises its threshold and with it the tail, which keeps the pair's drain-source voltage above saturation at ff, where the threshold is lowest.
- Preamplifier loads: regular nfet_01v8 diodes of 1.5/3 um, which match better than lvt (3.4 mV um, 1.6 mV sigma) and set the outputs near 0.85 V and the gain to 2.2 to 2.6.
- StrongARM input pair: regular nfet_01v8 8/0.5 um, 4 um2, 1.7 mV sigma before the gain of the preamplifier; the regular threshold suits the 0.85 V preamplifier output.
- StrongARM cross-coupled NMOS: 2/0.3 um for matching; the PMOS, precharge devices, buffers and SR latch keep their sizes.

Figures from `signoff sim signoff/datsplice.toml offset --corner CORNER` (30 fixed-seed samples, schematic cells), with the bench's top-plate reset group and wiring as in the drawn DAC core:

| corner | offset sigma | mean | range over 30 samples | preamp gain |
|---|---|---|---|---|
| tt | 0.341 LSB (3.2 mV) | -0.047 LSB | -9.8 to +4.9 mV | 2.24 to 2.54 |
| ss | 0.356 LSB (3.3 mV) | 0.000 LSB | -9.5 to +5.5 mV | 1.98 to 2.32 |
| ff | 0.338 LSB (3.2 mV) | -0.121 LSB | -10.5 to +4.3 mV | 2.50 to 2.59 |

These runs use the bench's 100 ps largest time step; against 50 ps it moved single samples by at most one 0.0625 mV step of the bisection, and it brought a sample from about 10 s to 6 s of one core.

A sigma estimated from 30 samples is uncertain by about 13 % (one standard error), so the margin to 0.5 LSB is about three standard errors at every corner. An earlier run of the same sizes, with the bench's bare reset switch and 6 fF of top-plate wiring, gave 0.416, 0.433 and 0.414 LSB at tt, ss and ff; the added devices draw a different sequence of mismatch values, which is within that uncertainty.

The price is input capacitance: the 40 um2 pair loads the top plate, and alpha fell from 0.940 to 0.849 at tt and from 0.926 to 0.824 at ff (capacitors low), against the row's 0.8, with the extracted DAC core (`signoff sim signoff/datsplice.toml weights --corner CORNER`). The comparator still resolves 1 mV in 1.18, 1.71 and 0.83 ns at tt, ss and ff (comparator bench), and the bias starts in 0.001, 0.097 and 0 us (startup bench).

Helpers explored other sizes in scratch runs before this design; their records were lost when the machine they ran on was shut down, so none of their figures is quoted and none counts as a recorded attempt.

## Systematic offset

Without mismatch the offset bench reads +0.017, +0.070 and -0.063 LSB at tt, ss and ff (`signoff sim signoff/datsplice.toml offset --corner CORNER --samples 0`). The bench carries the drawn core's reset group (reset NMOS, the dummy and its inverter) and its top-plate wiring as capacitors taken from the core's extraction (12.8 fF to the substrate, 1.8 fF to rst_top, 0.73 fF to rst_b), and its pedestal is -0.07, -0.41 and +0.48 mV. The weights deck on the extracted core, which holds the real reset group and no comparator, reads an offset of 0.006, 0.048 and 0.066 LSB in size at the same corners. The comparator itself therefore adds little, and the converter's systematic offset stays under 0.1 LSB at every corner. The earlier 2 mV at the top plate was the reset pedestal without the dummy (see "Reset pedestal set a uniform offset of -0.2 LSB" in the design notes).
