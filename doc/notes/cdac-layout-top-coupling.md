# Switching nets coupled to the drawn top plate

The first extraction of the cdac layout gave 0.4 to 0.6 fF from the top plate to each of cnv, gnd_on6, ref_on_b5 and b6 (`signoff extract signoff/cdac.toml cdac`). These nets swing the full supply during conversion, so 0.5 fF moves the top plate by about 1.4 mV, near 0.15 LSB, each time one switches.

Cause: two geometries. The metal2 columns that join a net's two routing channels were placed by searching outwards from the middle of the net, and three of them ended up on the far left, under the metal4 wire that brings the top plate down to the reset switch. After those were kept to the right of the rows, 0.65 fF to cnv remained: the reset switch's drain strip on top ran beside the cnv gate wire of the cnv inverter for about 6 um at 0.29 um spacing.

Fix: the nets that join the two channels now cross the rows in metal4 columns, all right of the rows' left edge, and the reset switch has top on the strip next to its own gate. The top plate now couples at most 0.03 fF to any net that switches during conversion (extracted layout). The coupling to vcm (0.91 fF) is still while the top plate holds its charge. The coupling to rst_top (0.63 fF in that extraction, 1.8 fF once the reset dummy and its inverter were added beside the reset switch) acts at the sampling instant and adds to the reset pedestal, which the dummy is sized to cancel on the extracted core.
