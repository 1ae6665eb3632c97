# Metal1 slots beside the device strips

The first drawing of the switch rows failed DRC with 29 metal1 spacing errors in the KLayout deck (m1.2) and 113 in Magic's full rules (met1.2). Four were at the reset switch's gate vias (see the note "Vias of the reset switch too close to its strips"), and the rest were in every bit slice and at the frame's link to the substrate rail. LVS matched.

Cause: shapes of one net left slots under 0.14 um between them. The metal1 bridges that join two neighbouring strips stopped 0.05 um short of the diffusion ends, so past each bridge the two strips and the vertical that leaves the bridge stood 0.08 um apart. The gnd_on vertical stood 0.04 um beside its own nor output strip and touched it only at the tab. The frame link's via1 landed 0.03 um left of the end of the substrate tap rail.

Fix: every bridge spans the whole height of the shorter diffusion, and the gnd_on vertical sits 1.93 um right of the slice origin, where it overlaps its strip and keeps 0.16 um from the gate contacts beside it. The substrate tap rail starts 0.3 um further left, under the link. Both decks are clean (`signoff run signoff/cdac.toml --only drc`).
