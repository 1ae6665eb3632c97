# A bottom-plate measure passed a slow reset switch

A copy of the cdac with a deliberately slow top-plate reset switch left the bottom plates only 1.75 mV off at the sampling instant, which passed the 2.3 mV bound, while the top plate was 737 mV away from vcm.

Cause: the sampled charge is the difference between the bottom plates and the top plate, and the first measure looked only at the bottom plates.

Fix: track.error_mv is the worse of the bottom-plate error and |v(top) - vcm| at the sampling instant. Both parts are printed as well. At ss the top plate is the weaker part (0.58 mV, schematic, track bench), because the 0.9 um reset NMOS slews for about 17 ns after a full-scale step.
