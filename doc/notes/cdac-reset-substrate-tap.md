# Reset switch too far from a substrate tap

Magic's full rules reported LU.2 (n-diffusion more than 15 um from a p-tap) on both strips of Mreset and Mrstdummy in the first drawing of the redrawn core. The KLayout deck and LVS passed.

Cause: the reset switch sits under the frame, above the pfet row's n-well, and its only substrate tap was the rail under the nfet row, 12 um below it across the well.

Fix: a p-tap strip 1.4 um long is placed 0.5 um left of the dummy and tied to the vss frame through via1, via2 and a metal3 stub. Magic's rules are clean.
