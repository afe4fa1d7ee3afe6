# Phase wiring of the drawn core slows the ring

The schematic of `ramtof_ilo` carried 5 fF of estimated wire load on each phase, and with it the ring free-ran at 2.29 / 3.65 / 1.78 ns (tt_1v80_25 / ss_1v62_m40 / ff_1v98_105) with VCTRL 0.5 V below VDD, against the 4 ns REF period it must reach at every corner. Each phase is the OUTP or OUTN net of one stage and the INP or INN net of the next, so its wiring is the stage's output tracks and risers, the link to the next stage, and the input tracks there.

## First drawing

The first drawing put every device of a stage, the two 40 um PMOS and two 8 um NMOS starve devices included, in one row under a met2 channel, so each phase spanned about one 76 um stage pitch of met2. With the equal-length turn between the two rows the column gap grew to 23 um. Each phase carried about 29 fF of wiring, and the extracted ring free-ran at 6.23 / 9.96 / 4.78 ns. A trial without the starve devices still gave 19.8 fF, because the turn then set half the pitch.

## Compact stage

The stage is now drawn as in `ilo-layout.md`: the switching PMOS and NMOS rows face each other across a link channel that holds only the four phases, facing devices share their drain riser, and the starve devices sit in rows of their own beyond the source channels. Each step below was checked with `signoff run -j 2 signoff/ramtof_ilo.toml --only drc,lvs,pex` (DRC clean, LVS matching) and read from the extracted netlist. The figures are extracted wiring in fF on PH0 to PH7, and the range over all 16 phases.

| Step | PH1 | All phases |
|---|---|---|
| Facing rows, RUN and INJ in the link channel | 12.04 | 11.6 to 12.6 |
| RUN in the PMOS source channel, an empty track between phases | 10.92 | 10.9 to 12.2 |
| Injector gate to the NMOS source channel, outputs in the middle, 350 nm clearance on the gate side | 9.70 | 9.7 to 11.1 |
| Link channel pitch 400 nm | 9.25 | 9.2 to 10.9 |
| 450 nm clearance to the source channels, 400 nm shortest turn leg | 9.20 | 9.2 to 10.8 |
| Drain straps at the gate end, gate contacts 350 nm off the diffusion, 250 nm clearance on the gate side | 8.94 | 8.9 to 10.3 |
| Link channel pitch 350 nm, 200 nm clearance on the gate side | 8.74 | 8.7 to 10.2 |
| Links jog apart right after leaving their stage | 8.53 | 8.5 to 10.2 |
| Single-finger switching devices with their drain away from the gate contact | 8.68 | 8.7 to 10.4 |

The last step, now drawn, raises PH0 to PH7 by 0.15 fF but lowers PH8 to PH15 by 0.3 fF and the coupling between complementary phases from 2.93 to 2.76 fF. Three trials were reverted:

1. Gate contacts 900 nm off the diffusion, to part the gate and drain risers of the latch devices: 9.51 fF on PH1 against 9.25 fF, because the complementary coupling barely moved and the slice grew by 3 um.
2. VPA and VPB in met3 straight from the switching sources, which removes two tracks between the rows and shortens every link from 16.3 um to 14.1 um: 9.32 fF on PH1 against 9.20 fF, because the met3 crosses every phase track. The link length is therefore not what dominates.
3. The outputs 1.05 um apart instead of 0.7 um: 0.2 fF less complementary coupling but 0.07 fF more in total.

## Drawn figures

`python3 layout/phase_wiring.py` reads `build/extracted/ramtof_ilo.spice` from `signoff extract signoff/ramtof_ilo.toml ramtof_ilo` and gives, for the drawn core:

| Phases | Wiring | To the complementary phase |
|---|---|---|
| PH0 to PH6, except PH3 | 8.68 to 8.79 fF | 2.76 fF |
| PH8 to PH14, except PH11 | 8.89 to 9.02 fF | 2.76 fF |
| PH3, PH11 (turn from stage 4 to stage 5) | 9.33, 9.75 fF | 3.18 fF |
| PH7, PH15 (closing turn to stage 1) | 10.35, 9.90 fF | 3.80 fF |

Roughly a third of each phase goes to VSS, and another third couples to the complementary phase, which switches the other way and so counts about twice in the delay. That coupling is spread over the risers that cross the other output track, the two parallel output tracks and the gate poly under the latch drains. No single feature holds most of it, since parting the latch risers or the output tracks each took off at most 0.2 fF. The two turns carry 0.5 to 1.6 fF more, because their two met3 verticals run side by side over the row gap, 0.7 um apart at the closing turn and 1.4 um apart at the other.

The tuning row from `signoff run -j 2 signoff/ramtof_ilo.toml` on the drawn core (extracted core, schematic bias, filter and samplers) gives:

| Corner | Extracted, compact stage | Extracted, first drawing | Schematic with 5 fF estimates |
|---|---|---|---|
| tt_1v80_25 | 3.40 ns | 6.23 ns | 2.29 ns |
| ss_1v62_m40 | 5.44 ns | 9.96 ns | 3.65 ns |
| ff_1v98_105 | 2.61 ns | 4.78 ns | 1.78 ns |

The row still fails at ss_1v62_m40. Reaching 4 ns there needs the ring about a quarter faster, which is more than the wiring left in this arrangement can give. The remaining levers are the stage sizes, which are being reworked in the cells, and a stage whose phases do not cross the link channel past each other. Once the sizes settle, the estimate in the schematic should be replaced by the extracted figure, and the turns should be given the same spacing as the straight links so that PH3, PH7, PH11 and PH15 match the rest.

With the layout key set in `signoff/ramtof.toml`, the fine bench runs on the extracted core (`signoff sim signoff/ramtof.toml fine --corner tt_1v80_25 -j 2 --samples 2 --out build/sim-fine-ext`, whose log lists every cell but `ramtof_ilo` as schematic). With the first drawing both samples failed without a figure, because at the search's first two control voltages (0.78 V and 0.84 V) the replica gave no period inside the measuring window, so the secant step had nothing to work on. The same command on the compact stage fails the same way in both samples (about 190 s of ngspice each for the first search run), so the search's starting voltages, not only the wiring, have to change before fine_dnl has a figure on the extracted core.
