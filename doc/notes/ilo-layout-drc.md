# First DRC errors of the drawn core

The first GDS of `ramtof_ilo` failed three rules, in both the KLayout deck and Magic (`signoff run signoff/ramtof_ilo.toml --only drc,lvs,pex`).

| Rule | Cause | Fix |
|---|---|---|
| m3.6 and met3.6, met3 area under 0.24 um2 | the via2-via3 stacks of INJ, X, Y and TAIL had a 0.4 um met3 pad (0.16 um2) | the via3 pad in met3 is 0.5 um square |
| m4.2 and met4.2, met4 spacing under 0.3 um | the X, Y and TAIL wires left the latch in met4 on its own tracks, 0.55 um apart with 0.4 um width | each wire drops below the latch to its own level, 0.8 um apart, ordered so that no two cross |
| m3.2 and met3.2, met3 spacing under 0.3 um | at the closing crossing the met3 column ends were 0.7 um apart in height, 0.25 um of space between pads | 0.8 um between the three crossing levels |

After these the core is clean in both decks.
