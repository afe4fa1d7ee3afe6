# ILO core layout

The core `ramtof_ilo` is drawn by `layout/ramtof_ilo.py`, a klayout.db script run with `$PYTHON_EXE`. It reads the transistor sizes of `ramtof_ring_stage`, `ramtof_pulse_gen` and `ramtof_ilo` from `cells/*.spice` every time it runs, so the drawing follows the schematics. Wide devices are folded into fingers of at most 5 um, which LVS merges again. The script writes `build/gds/ramtof_ilo.gds`, and `layout/render.py` draws `doc/ramtof_ilo_layout.png` from it.

![ramtof_ilo layout](../ramtof_ilo_layout.png)

## Floorplan

Each stage is one slice with its pick-off pair. A slice is a single row of devices (PMOS group in its n-well, then NMOS group, a tap at each group end) under a met2 channel with one track per net. Every device pin rises in met1 to its net's track. The starve devices sit at the slice ends, and the four link tracks (INP, INN, OUTP, OUTN) are the channel tracks next to the devices, with an empty track between each.

The ring is folded into two rows of four, with stage k above stage 9-k. The upper row is mirrored about the x axis and the lower row about the y axis, so both channels face the middle and the lower row runs from right to left. A dummy slice, whose devices are all tied to their body rail, closes each row at both ends. Netgen drops the shorted dummies, so LVS sees exactly the schematic.

Every stage-to-stage link is the column gap plus one jog long (24.4 um on the current sizes). A straight link jogs in met3 in the middle of the gap. The turn from stage 4 to stage 5 nests its two wires, with stubs chosen so that both keep the same length. The closing link from stage 8 to stage 1 carries the crossing: the two wires swap columns halfway up, one in met3 and one over it in met4, so both again have the same length. The script prints every link length and stops when two differ by more than 10 nm.

The pulse generator is placed left of the upper row, beside stage 1, and the CK0/CK8 pick-off latch left of the lower row. Their supplies and the bias lines join the rows through five met3 straps (VSS, VDD, RUN, NB, PB) between these blocks and the rings. INJ and the pick-off nets X, Y and TAIL run in met4.

## Ports

| Port | Layer | Place |
|---|---|---|
| PH0 to PH15 | met3 | halfway along the link that carries the phase |
| REF | met2 | left end of the pulse generator |
| CK0, CK8 | met2 | left end of the pick-off latch |
| VDD, VSS, RUN, PB, NB | met3 | top of their straps |

Each phase pin sits at the middle of its own link, so every phase reaches its pin through the same length of wire. The samplers are meant to reach the pins from met4 and met5 above the core.

## Replica

The replica ring is a second instance of the same GDS cell, with REF tied low. It is intended to sit directly below the main core, mirrored about the x axis, so that the two pick-off latches face each other and both cores share the VDD, VSS, PB and NB straps at the left end. Both cores then see the same neighbours, the same strap lengths and the same loads device for device. The macro top level, and therefore this placement, is not drawn yet.

## Checks

| Check | Command | Result |
|---|---|---|
| DRC, KLayout deck and Magic full rules | `signoff run signoff/ramtof_ilo.toml --only drc,lvs,pex` | no violation |
| LVS, Magic and netgen | same run | 153 devices and 24 ports match |
| Extraction, capacitance only | same run | 1460 fF of wiring, about 29 fF on each phase |

`make layout` (the recipe in `layout/Makefile.inc`) draws the core, renders the picture, runs these checks, writes `build/extracted/ramtof_ilo.spice` and runs the fine bench on the extracted core.
