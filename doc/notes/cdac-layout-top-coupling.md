# Switching nets coupled to the drawn top plate

The first extraction of the cdac layout gave 0.4 to 0.6 fF from the top plate to each of cnv, gnd_on6, ref_on_b5 and b6. These nets swing the full supply during conversion, so 0.5 fF moves the top plate by about 1.4 mV, near 0.15 LSB, each time one switches.

Cause: two geometries. The metal2 columns that join a net's two routing channels were placed by searching outwards from the middle of the net, and three of them ended up on the far left, under the metal4 wire that brings the top plate down to the reset switch. After those were kept to the right of the rows, 0.65 fF to cnv remained: the reset switch's drain strip on top ran beside the cnv gate wire of the cnv inverter for about 6 um at 0.29 um spacing.

Fix: the nets that join the two channels now cross the rows in metal4 columns, all right of the rows' left edge, and the reset switch has top on the strip next to its own gate. The extraction of the present layout (`signoff extract signoff/cdac.toml cdac` on commit 3a66af5, layout unchanged since the reset dummy was added in d12c422) gives these couplings from the top plate:

| net | coupling (fF) | when it moves |
|---|---|---|
| vss | 12.81 | never |
| rst_top | 1.79 | at the sampling instant, part of the reset pedestal that the dummy cancels |
| vcm | 1.12 | never while the top plate holds its charge |
| rst_b | 0.73 | at the sampling instant, the dummy's gate |
| vdda, cnv, vin, cnv_b | 0.05 or less each | cnv at each conversion start |

About 4 fF of the 12.81 fF to vss sits on the 53 um metal4 run from the array to the corner port, which is unshielded. The redrawn core guards the top plate with vss wherever it leaves the array.
