# Metal1 around the gate contacts of the string mux

The first rstring layout failed DRC in metal1: 32 times in the KLayout deck (m1.2) and 128 times in Magic's full rules (met1.2) at the gate contacts of the nand, and 8 and 24 times (m1.6, met1.6) at the pfet gate of each transmission gate.

Cause: the sel and cnv gates are reached by via1 on the generator's gate contacts. With 0.32 um of metal1 across the row direction the via overhung the 0.23 um contact by 0.045 um towards the diffusion, and stood 0.115 um from the nand's stack strap. The transmission gate's pfet gate is joined to the inverter in local interconnect, so its contact kept only the generator's 0.067 um2 of metal1, under the 0.083 um2 minimum.

Fix: a via on a gate contact turns its longer metal ends along the row (0.32 by 0.26 um), which keeps 0.145 um to the stack strap and 0.175 um to the sel track. The pfet gate contact of each transmission gate is widened towards the slice middle to 0.31 by 0.445 um. Both decks are clean (`signoff run signoff/rstring.toml --only drc`).
