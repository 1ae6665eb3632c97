# Crossings

Written by `make crossings` (scripts/crossings.tcl) on 2026-12-24 at commit 590d814. Every figure comes from the schematic netlists of build/cells with the extracted DAC core (build/layout/cdac.gds), through `signoff sim crossings/crossings.toml` with the benches comparator, dac_settle, track, startup, phases, weights, one run a corner.

| corner | process | supply (V) | temperature (C) | resistors and capacitors |
|---|---|---|---|---|
| ss_hot | ss | 1.62 | 85 | high |
| ff_low_supply | ff | 1.62 | 85 | low |
| ff_cold | ff | 1.98 | 0 | low |
| ss_passives_low | ss | 1.62 | 0 | low |
| ff_passives_high | ff | 1.98 | 85 | high |

| row | limit | ss_hot | ff_low_supply | ff_cold | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|---|
| comparator | at most 10 ns | 1.3953 | 0.9107 | 0.9819 | 1.3347 | 1.1033 |
| dac_settle | at most 2.3 mV | 7.572 (missed on the schematic) | 2.7074 (missed on the schematic) | 1.6908 | 5.904 (missed on the schematic) | 6.3278 (missed on the schematic) |
| track | at most 2.3 mV | 0.1334 | 0.0041612 | 0.001 | 0.044 | 0.00062674 |
| startup | at most 2 us | 0.081234 | 0.008326 | 0 | 0.078571 | 0 |
| phase_end_gap | at least 0.3 ns | 0.9497 | 0.6824 | 0.4635 | 0.9545 | 0.4923 |
| phase_convert_gap | at least 0.2 ns | 0.6052 | 0.4413 | 0.3121 | 0.5799 | 0.3418 |
| phase_clamp_gap | at least 0.05 ns | 0.2526 | 0.1837 | 0.1471 | 0.2883 | 0.1372 |
| phase_open_gap | at least 0.05 ns | 0.9139 | 0.6693 | 0.4446 | 0.9326 | 0.475 |
| weights | at most 0.25 LSB | 0.037133 | 0.045661 | 0.048799 | 0.048857 | 0.034907 |
| alpha | at least 0.8  | 0.8609 | 0.81645 | 0.83215 | 0.82155 | 0.86845 |

Rows missed or without a value: 4.
