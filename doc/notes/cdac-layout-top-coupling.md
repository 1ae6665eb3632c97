# Switching nets coupled to the drawn top plate

The top plate of the redrawn core is joined in metal4 in the gap above the bottom dummy row. It leaves the array between the two left dummies of that row, and their plates and two vss metal4 strips hung from them guard it on both sides. It then crosses the metal3 frame straight down to the reset switch, which sits under the frame beside the exit, and the top port is labelled on that exit. The bottom-plate band, the bit slices and their driver nets all lie to the right of the exit and below the frame, so no switching wire runs beside the top plate.

The extraction of commit 0231334 (`signoff extract signoff/cdac.toml cdac`) gives these couplings from the top plate. Nets not listed are below 0.05 fF.

| net | coupling (fF) | when it moves |
|---|---|---|
| bottom6 | 17.77 | with its bit, part of the bit weight |
| bottom5 | 8.97 | with its bit, part of the bit weight |
| bottom4 | 4.42 | with its bit, part of the bit weight |
| bottom3 | 2.29 | with its bit, part of the bit weight |
| bt | 2.29 | with the string tap, part of the tap step |
| vss | 7.64 | never |
| vcm | 0.27 | never while the top plate holds its charge |
| rst_b | 0.11 | at the sampling instant, the dummy's gate |
| rst_top | 0.05 | at the sampling instant, part of the reset pedestal that the dummy cancels |

No bit, cnv, gnd_on or ref_on net reaches 0.05 fF (vdda 0.03 fF, smp_b 0.01 fF).

In the first drawing the top plate ran 53 um down the cell edge in metal4 to a corner port, unshielded, and had 12.81 fF to vss, 1.79 fF to rst_top, 1.12 fF to vcm and 0.73 fF to rst_b. That run alone held about 4 fF to the substrate. The 5.2 fF less to vss raises alpha, and the smaller rst_top coupling changed the reset dummy's width.
