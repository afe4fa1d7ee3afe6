# ILO core layout

The core `ramtof_ilo` is drawn by `layout/ramtof_ilo.py`, a klayout.db script run with `$PYTHON_EXE`. It reads the transistor sizes of `ramtof_ring_stage`, `ramtof_pulse_gen` and `ramtof_ilo` from `cells/*.spice` every time it runs, so the drawing follows the schematics. The script writes `build/gds/ramtof_ilo.gds` and prints the stage size, the finger counts of the starve devices and the length of every stage-to-stage link. `layout/render.py` draws `doc/ramtof_ilo_layout.png` from the GDS, and `layout/phase_wiring.py` reports the wiring on each phase from the extracted netlist.

![ramtof_ilo layout](../ramtof_ilo_layout.png)

## Stage

Each stage is one slice, 14.1 um wide and 35.5 um tall on the current sizes. From the bottom up, a slice holds:

| Part | Contents |
|---|---|
| PMOS source channel | VDD, RUN, VPA and VPB tracks |
| PMOS switching row | XM7, XM5, XM9, XM11, XM14, gates facing up |
| Link channel | INP, OUTP, OUTN and INN, an empty track between each, 350 nm pitch |
| NMOS switching row | XM8, XM6, XM10, XM12, XM13 and the two pick-off inputs, gates facing down |
| NMOS source channel | VSS, INJ, POT, POA, POB, VNA, VNB and NB tracks |
| NMOS starve row | XM3, XM4 |
| Starve channel | VSS, PB, VPA and VPB tracks |
| PMOS starve row | XM1, XM2 |
| Top channel | VDD track |

The two switching rows face each other across the link channel, and each row is drawn with its inputs at the left. Their devices line up pin for pin (XM7 over XM8, XM5 over XM6 and so on), so facing drains of the same phase share one met1 riser through the channel. Phase terminals rise into the link channel. Every other pin, the gates of XM13 (INJ) and XM14 (RUN) included, goes to the source channel on the other side of its row. XM13 is drawn with its source and drain exchanged, so that its OUTN terminal shares the riser of XM14. The script shifts a row sideways only where two risers of different nets would touch, and on the current sizes no row is shifted.

The switching devices are kept to one finger up to 10 um. The starve devices are folded into as few fingers as keep their rows within the switching rows' width (four fingers of 10 um for XM1 and XM2, two of 4 um for XM3 and XM4 on the current sizes). VPA and VPB reach the starve row through met3 ties from the PMOS source channel. Wire on VPA, VPB, VNA and VNB only adds decoupling to the starved rails.

## Floorplan

The ring is folded into two rows of four columns, with stage k above stage 9-k. The lower row is the upper row turned by 180 degrees, so the two PMOS source channels face each other across the row gap and the lower row runs from right to left. A dummy slice closes each row at both ends. A dummy holds only the two switching rows, with every device tied to its body rail, and netgen drops these shorted devices, so LVS sees exactly the schematic. The rails (VDD, VSS, RUN, NB, PB) run through every slice and dummy in their channels.

Every stage-to-stage link has the same length, 15.53 um on the current sizes. A straight link leaves the output track, jogs in met3 by two tracks 0.4 um outside its stage and crosses the column gap in met2 to the input track of the next stage. The two turns at the fold ends set that length, and the column gap follows from it. Each turn is a met2 leg out, a met3 vertical across the row gap and a met2 leg back, with legs chosen so that both wires of a turn have the common length. Because the outputs sit two tracks from the inputs, the two verticals of a turn stay at least 0.7 um apart. At the closing turn from stage 8 to stage 1 the met2 leg of one wire passes under the met3 vertical of the other, which gives the crossing. The script stops when two links differ by more than 10 nm.

The pulse generator is placed left of the upper row, beside stage 1, and the CK0/CK8 pick-off latch left of the lower row. Their supplies and the bias lines join the rows through five met3 straps (VSS, VDD, RUN, NB, PB) between these blocks and the dummies, and the script keeps each of their strap wires clear of the rows' rail wires. INJ and the pick-off nets X, Y and TAIL run in met4 from via stacks in the NMOS source channel of stage 1. The core measures 202 um by 70 um.

## Ports

| Port | Layer | Place |
|---|---|---|
| PH0 to PH2, PH4 to PH6, PH8 to PH10, PH12 to PH14 | met2 | halfway along the link that carries the phase |
| PH3, PH7, PH11, PH15 | met3 | halfway along the turn that carries the phase |
| REF | met2 | left end of the pulse generator |
| CK0, CK8 | met2 | left end of the pick-off latch |
| VDD, VSS, RUN, PB, NB | met3 | top of their straps |

Each phase pin sits at the middle of its own link, so every phase reaches its pin through the same length of wire. The samplers are meant to reach the pins from met4 and met5 above the core.

## Replica

The replica ring is a second instance of the same GDS cell, with REF tied low and its own RUN (the main ring takes RUNM). It is intended to sit directly below the main core, mirrored about the x axis, so that the two pick-off latches face each other and the lower rows of both cores (stages 5 to 8) face each other across their top VDD tracks. The straps of the two instances then line up at the left end, and the top level joins the VDD, VSS, PB and NB straps into one set, while the two RUN straps stay apart. Both rings take their starve bias from the same PB and NB lines, and both see the same neighbours, the same strap lengths and the same loads device for device. The macro top level, and therefore this placement, is not drawn yet.

## Checks

| Check | Command | Result |
|---|---|---|
| DRC, KLayout deck and Magic full rules | `signoff run -j 2 signoff/ramtof_ilo.toml` | no violation |
| LVS, Magic and netgen | same run | circuits match uniquely |
| Extraction, capacitance only | same run | 796 fF of wiring, 8.7 to 10.4 fF on each phase (`ilo-phase-wiring.md`) |
| Planted fault `tests/faults/layout_crossing_via.patch` | same run | caught by LVS |

`make layout` draws the core, renders the picture, runs these checks, writes `build/extracted/ramtof_ilo.spice`, reports the phase wiring and runs the fine bench on the extracted core through `layout/extracted.toml`, which is the models configuration with the core's layout key set.
