# The offset bench kept the first drawing's reset group

The offset deck holds its own copy of the cdac's top-plate reset group (the reset NMOS, the inverter
that makes rst_b and the dummy on the top plate) with the top-plate wiring of the extraction, so that
the pedestal it decides with is the one the converter sees. When the DAC core was redrawn and its
dummy retuned from 2.1 to 0.7 um, the converter's sign-off run of commit 9309d71 still read the offset
row on a deck with the 2.1 um dummy and the first drawing's couplings (12.8 fF from the top plate to
the substrate, 1.8 fF to rst_top, 0.73 fF to rst_b).

Cause: the deck's copy is typed in by hand, and no check tied it to the cdac.

Fix: the deck takes the redrawn core's figures: the 0.7 um dummy, and 7.64, 0.05 and 0.11 fF from
the top plate to vss, rst_top and rst_b (the extraction in the design note "Switching nets coupled
to the drawn top plate"). tests/test_benches.tcl now reads the deck's four reset devices against the
cdac netlist that xschem writes and fails on any difference of model, W or L; the wiring figures are
not checked there.

Over the 30 fixed-seed samples (`signoff sim signoff/datsplice.toml offset --corner CORNER`):

| corner | sigma, old deck | sigma, new deck | mean, old deck | mean, new deck | pedestal mean, new deck |
|---|---|---|---|---|---|
| tt | 0.359 LSB | 0.352 LSB | -0.024 LSB | -0.038 LSB | +0.042 mV |
| ss | 0.369 LSB | 0.363 LSB | +0.021 LSB | -0.037 LSB | +0.044 mV |
| ff | 0.353 LSB | 0.346 LSB | -0.099 LSB | -0.039 LSB | +0.019 mV |

The old columns are from the sign-off run of commit 9309d71, the new ones from `signoff sim` on
the deck of commit 7312550 with the schematic comparator. With the old deck the pedestal at
nominal was -0.07, -0.41 and +0.48 mV at tt, ss and ff, and the mean followed it; with the redrawn
core's group the pedestal is under 0.05 mV at every corner, as the weights deck reads it on the
extracted core, and the mean is the same -0.04 LSB at each.
