# Metal3 frame too close to the DAC unit plates

The first cdac layout failed DRC on its right edge, 10 times in the KLayout deck (m3.3cd) and 118 times in Magic's full rules (met3.3d). LVS matched.

Cause: the vss frame in metal3 stood 0.3 um from the bottom plates of the right dummy column. Each unit's plate is 5.86 by 4.4 um of metal3, which counts as wide metal, and wide metal3 needs 0.4 um to any other metal3. The 1.34 um from the frame to every MIM edge (capm.11) was kept, but the plate itself reaches 1.66 um past the MIM on its contact side.

Fix: the right frame bar moved to 1.05 um from the plate edge. Both decks are clean (`signoff run signoff/cdac.toml --only drc`).
