# Crossings

Written by `make crossings` (scripts/crossings.tcl) on 2026-12-24 at commit 6af1f2b. Every figure comes from the schematic netlists of build/cells with the extracted DAC core (build/layout/cdac.gds), through `signoff sim crossings/crossings.toml` with the benches comparator, dac_settle, track, startup, phases, weights, one run a corner.

| corner | process | supply (V) | temperature (C) | resistors and capacitors |
|---|---|---|---|---|
| ss_hot | ss | 1.62 | 85 | high |
| ff_low_supply | ff | 1.62 | 85 | low |
| ff_cold | ff | 1.98 | 0 | low |
| ss_passives_low | ss | 1.62 | 0 | low |
| ff_passives_high | ff | 1.98 | 85 | high |

| row | limit | ss_hot | ff_low_supply | ff_cold | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|---|
| comparator | at most 10 ns | 3.1589 | 1.969 | 2.3681 | 3.1222 | 2.6853 |
| dac_settle | at most 2.3 mV | 0.6192 | 0.305 | 0.097 | 0.088 | 0.507 |
| track | at most 2.3 mV | 0.1681 | 0.0042 | 0.001 | 0.046 | 0.00073625 |
| startup | at most 2 us | 0.08524 | 0.006521 | 0 | 0.078194 | 2e-06 |
| phase_end_gap | at least 0.3 ns | 0.9498 | 0.6824 | 0.4635 | 0.9545 | 0.4923 |
| phase_convert_gap | at least 0.2 ns | 0.6051 | 0.4413 | 0.3121 | 0.5798 | 0.3417 |
| phase_clamp_gap | at least 0.05 ns | 0.2527 | 0.1837 | 0.1471 | 0.2884 | 0.1372 |
| phase_open_gap | at least 0.05 ns | 0.9138 | 0.6693 | 0.4446 | 0.9326 | 0.475 |
| weights | at most 0.25 LSB | 0.037709 | 0.046362 | 0.048778 | 0.049026 | 0.035241 |
| alpha | at least 0.8  | 0.8619 | 0.8209 | 0.8336 | 0.82285 | 0.8699 |

Rows missed or without a value: 0.
