# Sampling time constant above the plan's aim near 0.85 V at ss

With the 4 by 4 um units, the track bench gives a sampling time constant of 3.37 ns for a 20 mV step ending at 0.85 V at ss, against the plan's aim of 3 ns. At 0, 0.6 and 1.2 V it is 2.86, 2.94 and 3.07 ns at ss.

Cause: near 0.85 V at 1.62 V the lvt NMOS of each input gate is nearly off and its lvt PMOS is still weak, so the gate resistance peaks there. The units grew from 3 by 3 um to 4 by 4 um and the gates grew by the same 1.75, so each time constant was meant to stay where it was, and the ss peak sits a little above the aim.

Fix: none needed for the specification. The 40 ns track phase is 11.9 time constants at the peak, against the 6.3 that a 1.2 V step needs for 2.3 mV, and track.error_mv at ss is 0.197 mV. The bench now prints tau_085_ns and tau_max_ns beside the other levels.

| corner | tau_0_ns | tau_mid_ns | tau_075_ns | tau_085_ns | tau_095_ns | tau_top_ns | tau_max_ns |
|---|---|---|---|---|---|---|---|
| tt | 1.45 | 1.48 | 1.51 | 1.54 | 1.58 | 1.63 | 1.63 |
| ss | 2.86 | 2.94 | 3.12 | 3.37 | 3.30 | 3.07 | 3.37 |
| ff | 1.08 | 1.12 | 1.13 | 1.14 | 1.15 | 1.18 | 1.18 |

These come from the schematic, `signoff sim signoff/datsplice.toml track --corner CORNER`.
