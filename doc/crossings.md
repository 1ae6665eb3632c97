# Crossings

Written by `make crossings` (scripts/crossings.tcl) on 2026-12-25 at commit a6e4d80. Every figure comes from the extractions of the drawn blocks cdac, rstring, bias, preamp, latch, phases (build/layout), with the register's gate netlist and the kit's cells, through `signoff sim crossings/crossings.toml` with the benches comparator, dac_settle, track, startup, phases, weights, sampling, one run a corner.

| corner | process | supply (V) | temperature (C) | resistors and capacitors |
|---|---|---|---|---|
| ss_hot | ss | 1.62 | 85 | high |
| ff_low_supply | ff | 1.62 | 85 | low |
| ff_cold | ff | 1.98 | 0 | low |
| ss_passives_low | ss | 1.62 | 0 | low |
| ff_passives_high | ff | 1.98 | 85 | high |

| row | limit | ss_hot | ff_low_supply | ff_cold | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|---|
| comparator | at most 10 ns | 4.0344 | 2.5683 | 3.1363 | 4.1691 | 3.6085 |
| dac_settle | at most 2.3 mV | 0.677 | 0.583 | 0.471 | 0.464 | 0.5722 |
| track | at most 2.3 mV | 0.1587 | 0.0074 | 0.00017824 | 0.091 | 0.00067515 |
| sampling | at most 2.3 mV | 0.1562 | 0.0066 | 0.00027672 | 0.041 | 0.00023246 |
| startup | at most 2 us | 0.13354 | 0.001801 | 0.000278 | 0.12585 | 0.000479 |
| phase_end_gap | at least 0.3 ns | 1.0895 | 0.7734 | 0.5127 | 1.1091 | 0.5438 |
| phase_convert_gap | at least 0.2 ns | 0.7217 | 0.5146 | 0.354 | 0.6802 | 0.3926 |
| phase_clamp_gap | at least 0.05 ns | 0.2183 | 0.1552 | 0.1221 | 0.2482 | 0.1148 |
| phase_open_gap | at least 0.05 ns | 1.055 | 0.7574 | 0.4944 | 1.0791 | 0.5283 |
| weights | at most 0.25 LSB | 0.045846 | 0.048396 | 0.049763 | 0.050985 | 0.036159 |
| alpha | at least 0.8  | 0.85875 | 0.8155 | 0.82975 | 0.8197 | 0.8664 |

Rows missed or without a value: 0.
