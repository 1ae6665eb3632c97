# N-well edges of the string mux slices

The first rstring layout failed DRC on the n-well of its mux slices: 24 times in the KLayout deck (nwell.2a) and in Magic's full rules 40 times (nwell.2a), 48 times (hvi.5) and 72 times (diff/tap.10). LVS matched.

Cause: the well drawn over each pair of pfet rows stopped 2.85 um from the vss rail, but the generator's pfet cell carries its own n-well 0.5 um past the diffusion on its gate-contact side, which reaches 2.75 um. The two wells left a 0.1 um notch along every row, which both decks read as a well spacing under 1.27 um. Magic also reported the notch under hvi.5. The n-tap strips also ran to the ends of the well, where the well must enclose them by 0.18 um.

Fix: the drawn well now starts 2.7 um from the vss rail, so it covers the generator's wells, and every tap strip stops 0.25 um inside the slice ends. Both decks are clean (`signoff run signoff/rstring.toml --only drc`).
