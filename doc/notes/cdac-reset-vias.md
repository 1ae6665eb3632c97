# Vias of the reset switch too close to its strips

The first drawing of the reset switch failed DRC with four metal1 spacing errors near its gates (m1.2), and both decks found metal3 under its minimum area at the top-plate via stack (m3.6, met3.6).

Cause: the via1 landings for rst_top and rst_b sat on the gate contacts of Mreset and Mrstdummy, and their 0.32 um tall metal1 reached 0.115 um of the strips' ends. The via stack from the top-plate exit to the switch had only the small landings of via2 and via3 in metal3. Later, with the dummy cut to 0.7 um, the top-plate bridge between the two devices became as short as the dummy, and the stack's metal1 landing hung below it 0.045 um from Mreset's strip.

Fix: each gate via sits 0.25 um below its contact on a short metal1 stub, the stack carries a 0.6 um square of metal3, and the stack sits 0.4 um below the diffusion tops, inside the shortened bridge. Both decks are clean.
