# Band vias too close to the next metal3 track

The first drawing of the bottom-plate band put its five metal3 tracks at a 0.6 um pitch, the first one 0.45 um under the frame. DRC failed with 31 errors in the KLayout deck (m3.2) and 154 in Magic's full rules (met3.2). LVS matched.

Cause: each via2 lands on a 0.33 um square of metal3, wider than the 0.3 um track, so every column track's and every drop's landing stood 0.285 um from the next track, or from the frame, against the 0.3 um rule.

Fix: the tracks moved to a 0.65 um pitch with the first one 0.5 um under the frame, and the band is 3.3 um wide. The script stops if a band track leaves that width. Both decks are clean (`signoff run signoff/cdac.toml --only drc`).
