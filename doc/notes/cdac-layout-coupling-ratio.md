# Bottom-plate coupling of the 4-unit group short by 0.24 fF

In the first placement of the 4 by 4 um units, with the 4-unit group at two corners of the active block, the extracted coupling from bottom4 to top was 4.23 fF against 17.86 fF for the 8-unit group, 0.24 fF short of its share. At about 0.1 LSB for each 0.25 fF, this bends bit 4's weight by 0.1 LSB.

Cause: the coupling of a unit's bottom plate to the top-plate metal depends on where the unit sits. In that placement, units in the top active row saw the metal4 bar that joins the straps (2.42 fF a unit), units in the bottom active row had no strap below them (2.08 fF), and units in the right active column had a dummy, not a top plate, facing their contact strip (2.08 fF, 1.91 fF at the corner). The middle units gave 2.26 fF. These per-place figures come from an extraction of the array alone, with each bottom plate left as its own net, and were not taken again after the fix.

Fix: the groups were reassigned over those places with the common centroid kept and at most three bottom-plate tracks in a column. The first drawing, with the reset dummy and its wiring, then gave 17.69, 8.92, 4.39, 2.27 and 2.28 fF for bits 6, 5, 4, 3 and the termination (`signoff extract signoff/cdac.toml cdac` on commit 3a66af5).

The redrawn core joins the straps in the gap above the bottom dummy row instead of below the top one, so its plan is the earlier plan mirrored top to bottom, and every unit keeps its place relative to the join. The extraction of commit 0231334 (`signoff extract signoff/cdac.toml cdac`) gives:

| group | coupling (fF) | share of 35.74 fF (fF) | difference (fF) |
|---|---|---|---|
| bottom6 | 17.77 | 17.87 | -0.10 |
| bottom5 | 8.97 | 8.93 | +0.04 |
| bottom4 | 4.42 | 4.47 | -0.05 |
| bottom3 | 2.29 | 2.23 | +0.05 |
| bt | 2.29 | 2.23 | +0.06 |

Per unit these are 2.21 to 2.29 fF, the same spread as in the first drawing, where bit 6 was 0.09 fF short of its share.
