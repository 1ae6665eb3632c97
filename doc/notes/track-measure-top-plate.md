# A bottom-plate measure passed a slow reset switch

A copy of the cdac with a deliberately slow top-plate reset switch left the bottom plates only 1.75 mV off at the sampling instant, which passed the 2.3 mV bound, while the top plate was 737 mV away from vcm.

Cause: the sampled charge is the difference between the bottom plates and the top plate, and the first measure looked only at the bottom plates.

Fix: track.error_mv is the worse of the bottom-plate error and |v(top) - vcm| at the sampling instant. Both parts are printed as well.

## The top plate is the weaker part at ss

The track deck drives the register outputs as the converter does: code 0 (b6..b3 = 0000, with the LSB trial's tap 1 still on the string, since the register keeps its last trial) in the conversion before the 0 to 1.2 V step and code 127 (1111, tap 7) in the one before the 1.2 to 0 V step, and the MSB trial (1000, tap 0) through each track phase, so that all 16 units move; the preamplifier carries the latch, clocked by the phases' lclk, as its load. An earlier deck held b6 and tap 0 through conversion, so its rising step moved only 8 of the 16 units.

At ss the rising step after code 0 lifts all 16 bottom plates from vss through the sampling gates faster than the reset switch can hold the top plate, which rises to 1.49 V. The cdac's 1.5/0.15 um reset NMOS then brings it back within 0.1 V of vcm in 23 ns and within 1 mV in 39 ns, so the top plate is the larger part at the sampling instant. On the extracted DAC core with schematic phases, preamp and latch (`signoff sim signoff/datsplice.toml track --corner ss`):

| deck | track.error_mv at ss | top plate | bottom plates |
|---|---|---|---|
| b6 and tap 0 held, no latch (commit 3a66af5) | 0.568 mV | 0.568 mV | 0.311 mV |
| codes 0 and 127, no latch (commit 86afe5f) | 0.680 mV | 0.680 mV | 0.361 mV |
| codes 0 and 127, latch load, preamp loads 5/3 um (commit 294a437) | 0.680 mV | 0.680 mV | 0.361 mV |
| latch clocked by lclk, tap 1 after code 0 (commit 5de1c3e) | 0.679 mV | 0.679 mV | 0.362 mV |

The figure stays under a third of the 2.3 mV bound. At tt and ff it reads 0.005 mV and 0.0002 mV, and the sampling time constants (tau_*_ns) did not move: 1.58 to 1.79 ns at tt, 3.15 to 3.72 ns at ss and 1.20 to 1.32 ns at ff. The 23 ns and 39 ns come from the waveform of the ss run of commit 86afe5f.

## The latch clock and tap 1

In the converter the StrongARM evaluates in the second half of every track clock and resets at the edge that ends track, 0.5 ns before rst_top falls. The deck held lclk low until commit 5de1c3e, which clocks the latch from the phases' lclk, and it ends the conversion before the rising step at tap 1 (bt at vref / 8) rather than tap 0. Both changes barely move the figure, because the reset's kickback (about 0.15 mV on the top plate) comes while the reset switch still holds it:

| corner | before (lclk low, tap 0) | after (lclk, tap 1) |
|---|---|---|
| tt | 0.005 mV | 0.0049 mV |
| ss | 0.680 mV | 0.679 mV |
| ff | 0.0002 mV | 0.0007 mV |

The before column is from the runs of commit 294a437 above, and the after column from `signoff sim signoff/datsplice.toml track` at each corner on commit 5de1c3e, with the extracted DAC core and schematic string, phases, preamplifier and latch.

## Decay of the top plate at ss

After the largest input step at ss the top plate decays towards vcm through the reset switch with a time constant of about 3.4 ns. In the ss convert waveform of the converter's sign-off run it is 172 mV from vcm 20 ns before the end of track and 0.61 mV at the fall of rst_top (read from that waveform, not rerun here). The ss track run above, with a measure added to a copy of its deck, gives the same picture after its rising step: 181 mV at 110.3 ns (20 ns before the end of track), 13.6 mV at 120.3 ns, 3.1 mV at 125.3 ns and 0.68 mV at the sampling instant, which is 3.4 ns from the last two points. A finer or faster conversion must therefore either widen the reset switch or start its track phase with the top plate nearer vcm. Each halving of the error costs 2.4 ns of track at ss with today's switch.
