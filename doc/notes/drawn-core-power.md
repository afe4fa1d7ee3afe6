# Active power with the drawn core in both rings

## The fault

With both `ramtof_ilo` instances (main ring and replica) on the extracted drawn core and every other block on its schematic, the power bench at tt_1v80_25 gives 3.306 mW against the 2.5 mW limit (`signoff sim signoff/ramtof_ilo.toml power_drawn --corner tt_1v80_25`, and the same in the CI run on commit a583f33): 2.455 mW analog, 0.003 mW for the stop and 0.848 mW of routed logic. The replica locks at VCTRL = 1.034 V, against about 0.83 V with the schematic core. This is the `active_power_drawn` row of `signoff/ramtof_ilo.toml`.

The replica search of `benches/replica.py` starts at 0.80 and 0.85 V. The drawn replica runs too slowly there to give eleven rises in its 60 ns window, so the search now moves its starting pair up by 0.1 V while the first point gives no period, at most four times.

## Where the current goes

The power deck of that run was rerun outside the project with a 0 V source in the supply of each block (scratch copies of `ramtof_analog` and `ramtof_loop`), averaged over the same window, 40 to 100 ns after READY:

| Block | Supply current |
|---|---|
| Bias cell (`ramtof_bias`) | 438 uA |
| Replica ring (`ramtof_ilo` with its pick-off) | 360 uA |
| Main ring (`ramtof_ilo` with its pulse generator and pick-off) and `ramtof_release` | 398 uA |
| PFD, pump, filter and the replica's release | 103 uA |
| Lock detector | 53 uA |
| Stop receiver, samplers | 0 uA |

With 0.848 mW of logic and the stop's share, the analog part may take 1.649 mW, 916 uA. The pump side and the lock detector take 155 uA of it, so the two rings and the bias cell must come within about 760 uA, against 1196 uA now and about 740 uA with the schematic core.

The bias cell carries 1.2 starve currents in the PB diode and 2 in the NB branch, 3.2 in all, all the time; those ratios set the bias-line poles (`loop-bias-line-pole.md`). Each ring draws about 3.5 starve currents on average. Charging 16 phases of about 25 fF to VDD at 250 MHz accounts for only about half of that; the rest is taken to be the crossover current of the slow starved edges, which was not measured apart. Everything scales with the starve current that the ring needs for 4 ns, and that scales with the load on each phase.

## What loads a phase

Schematic core, replica-like deck (one ring with its bias cell and sampler loads, VCTRL fixed at 0.83 V, tt_1v80_25): with 0, 5 and 9 fF of wire estimate on each phase the ring runs at 2.45, 3.94 and 5.14 ns, about 0.3 ns per fF, so the devices on a phase are worth about 8 fF. The extracted core with every capacitor removed runs at 2.84 ns, so its device geometry adds about 1.3 fF more. With 6.3 fF to VSS and 2.76 fF to the complementary phase in the schematic (the extracted split) the ring runs at 6.03 ns, against 6.42 ns for the extraction.

Shortening the straight links of the drawing from 15.53 to 2.90 um (a trial that leaves the turns longer, so not a usable layout) took PH1 from 8.68 to 7.72 fF. The links carry about 1 fF; the rest is the stage's own tracks and risers, so no redrawing of the links can give back the 4 fF over the estimate.

## Sensitivity by device group

The scratch decks behind this table, the block split above and the scaling table below are not in the repository, so `signoff/pending` lists them (drawn_power_decks) until a committed bench makes these figures. Each row redraws the core with `layout/ramtof_ilo.py`, extracts it with `signoff extract`, and simulates the replica-like deck (extracted core, schematic bias cell and sampler loads) outside the project: a secant search of VCTRL for 4.000 ns at tt_1v80_25, the bias and ring currents there (rings and bias = bias + 2 x ring), and the period with VCTRL 0.5 V below VDD at ss_1v62_m40 (the tuning row, at most 4 ns) and at tt_1v80_25. The same deck gives 5.450 ns at ss_1v62_m40 for the drawn core as it is, against 5.457 ns from the tuning row.

| Change to the ring stage or its loads | VCTRL at 4 ns | Bias | One ring | Rings and bias | Top, ss | Top, tt |
|---|---|---|---|---|---|---|
| none (drawn core as it is) | 1.032 V | 438 uA | 356 uA | 1149 uA | 5.450 ns | 3.407 ns |
| every switching device halved | no lock | | | | 6.844 ns | 4.447 ns |
| inverter halved (P 1, N 0.5) | no lock | | | | 7.638 ns | 5.156 ns |
| NMOS switching devices halved | 1.595 V | 615 uA | 337 uA | 1290 uA | 6.145 ns | 4.076 ns |
| latch halved (P 0.5, N 0.42) | 0.916 V | 337 uA | 322 uA | 982 uA | 4.875 ns | 3.002 ns |
| latch at minimum (0.42) | 0.900 V | 323 uA | 318 uA | 959 uA | 4.814 ns | 2.954 ns |
| latch halved, inverter N 2 | 0.936 V | 354 uA | 344 uA | 1041 uA | 4.939 ns | 2.887 ns |
| latch halved, inverter N 1.5 | 0.919 V | 339 uA | 333 uA | 1005 uA | 4.828 ns | 2.869 ns |
| latch halved, inverter P 3 | 0.917 V | 338 uA | 342 uA | 1022 uA | 4.692 ns | 2.862 ns |
| latch at minimum, injector W 1 | 0.873 V | 301 uA | 310 uA | 920 uA | 4.571 ns | 2.816 ns |
| latch at minimum, sampler inputs W 0.5 | 0.881 V | 307 uA | 312 uA | 932 uA | 4.655 ns | 2.858 ns |
| latch at minimum, pick-off inputs W 0.5 | 0.882 V | 308 uA | 315 uA | 938 uA | 4.679 ns | 2.865 ns |
| the last three together | 0.839 V | 271 uA | 302 uA | 875 uA | 4.279 ns | 2.632 ns |
| the same, inverter P 1.5 | 0.847 V | 279 uA | 292 uA | 862 uA | 4.562 ns | 2.818 ns |
| the same, inverter N 0.75 | 0.843 V | 275 uA | 297 uA | 870 uA | 4.403 ns | 2.791 ns |
| the same, inverter P 3 | 0.849 V | 280 uA | 321 uA | 923 uA | 4.136 ns | 2.522 ns |
| the same, inverter PMOS hvt | 0.905 V | 327 uA | 291 uA | 910 uA | 5.246 ns | 3.062 ns |
| the same, every switching PMOS hvt | 0.887 V | 312 uA | 286 uA | 885 uA | 5.237 ns | 3.038 ns |
| the same, without the starve-node wiring (VPA, VPB, VNA, VNB) | 0.840 V | 273 uA | 297 uA | 866 uA | 4.169 ns | 2.568 ns |

The latch is the one strong lever in the stage: at minimum size it takes 17% off and speeds the ring, because the inverters no longer fight it. The inverters set the speed, and shrinking them makes the ring too slow to lock. Lighter loads on the phases (injector, samplers, pick-off) give 2 to 4% each, and each has its own cost: the injector sets the lock range, and the sampler and pick-off inputs belong to other blocks' matching and timing. None of the stage's own changes comes near 760 uA, because the bias cell's 3.2 starve currents stay.

## Smaller starve devices with a leaner bias

The bias-line poles are gm over the starve gates that each line drives, so the bias current can drop where the starve area drops with it. Same deck, latch at minimum, bias cell and converter scaled with the starve devices:

| Starve P, starve N | Bias ratios (PB, NB) | Converter | VCTRL at 4 ns | Bias | One ring | Rings and bias | Top, ss | Top, tt |
|---|---|---|---|---|---|---|---|---|
| 40/0.6, 8/1.25 (as drawn) | 1.2, 2 | W 50, 1.4 kohm | 0.900 V | 323 uA | 318 uA | 959 uA | 4.814 ns | 2.954 ns |
| 28/0.42, 5.6/0.875 | 0.6, 1 | W 25, 2.8 kohm | 0.938 V | 193 uA | 317 uA | 828 uA | 4.861 ns | 3.063 ns |
| 20/0.6, 4/1.25 | 0.6, 1 | W 25, 2.8 kohm | 0.973 V | 208 uA | 317 uA | 841 uA | 5.675 ns | 3.573 ns |
| 10/0.6, 2/1.25 | 0.6, 1 | W 25, 2.8 kohm | no lock | | | | 7.811 ns | 4.972 ns |
| 20/0.3, 4/0.625 | 0.3, 0.5 | W 12.5, 5.6 kohm | 1.042 V | 108 uA | 318 uA | 744 uA | 5.208 ns | 3.290 ns |
| 20/0.3, 4/0.625 | 0.2, 0.4 | W 12.5, 5.6 kohm | 0.882 V | 81 uA | 319 uA | 719 uA | 4.513 ns | 2.897 ns |
| 20/0.3, 4/0.625 | 0.13, 0.27 | W 8.3, 5.6 kohm | 0.792 V | 54 uA | 319 uA | 693 uA | 4.115 ns | 2.673 ns |
| 20/0.3, 4/0.625 | 0.13, 0.27 | W 10, 5.6 kohm | 0.779 V | 54 uA | 320 uA | 694 uA | 4.098 ns | 2.662 ns |
| 20/0.3, 4/0.625 | 0.13, 0.27 | W 5, 2.8 kohm | 0.766 V | 54 uA | 320 uA | 693 uA | 3.894 ns | 2.561 ns |

A smaller starve device needs more mirror current for the same ring speed (about 130 to 135 uA per starve device against 85 uA), because its drain node holds less charge for the edge, so halving its area takes only a quarter off the bias. The last row meets the budget with about 70 uA to spare, and the tuning row at ss_1v62_m40 with 3%.

## Attempt 1: latch at minimum, starve devices at a quarter of their area, lean bias (not adopted)

The last row above, with the pulse generator's and the lock detector's starve copies scaled to keep their currents (pulse generator XM1 4.6/0.3 and XM2 1.4/0.625, lock detector XM9 2.6/0.625 and XM21 2.6/0.3) and the schematic's wire estimates replaced by the extracted ones (each phase's wiring to VSS, its coupling to the complementary phase, 15 fF on INJ). Runs on a working copy:

- Active power with both rings on the extracted core (`signoff sim signoff/ramtof_ilo.toml` power bench, tt_1v80_25): 2.489 mW, 1.639 mW of it analog. The limit is met, by 0.4%.
- Tuning row, extracted (`signoff sim signoff/ramtof_ilo.toml ilo`): 2.556 / 3.901 / 2.052 ns at tt / ss / ff, met.
- Loop bench, schematic with the extracted estimates (`signoff sim signoff/ramtof.toml loop`): the bias-line pole fell to 14.2 / 21.2 / 12.6 MHz (22.5 / 28.3 / 22.5 MHz before) and Kvco at tt is 896 MHz/V. The slow gear keeps 44.6 / 53.2 / 43.4 deg (50.7 / 58.1 / 51.4 before) and the boosted gear 29.5 / 50.3 / 21.8 deg (39.5 / 47.3 / 33.9 before). The NB line is too slow: its diode carries 0.27 of a starve current.
- Lock-range bench, schematic with the extracted estimates (`signoff sim signoff/ramtof.toml lockrange`): 4% both ways at tt and ff, but 0% at ss_1v62_m40. There the main ring is not held by the injection at all: at REF's own frequency PH0 sits 884 ps before REF, and at 0.5% it drifts by 19 ps a cycle, the whole frequency offset. With the present cells the same bench holds 3.5% slow and 4% fast there, with PH0 250 ps after REF at REF's own frequency. A rerun of that deck to 60 ns with INJ and the pulse generator saved shows why: the pulse is there every cycle (INJ above 0.4 V from 142 to 440 ps after REF, peaking at 1.28 V), but from the first cycle after the release PH0 falls about 1.11 ns after REF and rises 0.88 ns before it, so no crossing of stage 1 ever falls inside the pulse and the injection never takes hold. The ring starts too far from the wanted phase for the pulse to pull it in. The injection pulse itself is wider and higher than before (a scratch deck of the bias cell and pulse generator with 18 fF on INJ: 204 ps reaching 1.16 V at ss_1v62_m40 against a pulse that peaked at 0.64 V; 269 against 174 ps at tt_1v80_25), so the start of the ring against REF, not the pulse, has to be mended: the release timing or the stage's start from reset.

It stays out of the cells until the bias-line pole is back above five times the slow crossover and the lock range holds at ss_1v62_m40.

## The ring's start at ss_1v62_m40 after attempt 1

With the latch at minimum the two rings alone take about 640 uA for the drawn load, so the bias cell has about 120 uA at most. Restoring the bias-line pole of the quarter-area starve devices needs bias ratios of about 0.6 in all (about 85 uA) and puts active power near 2.55 mW, unless the phases carry less: the injector, sampler and pick-off inputs took 39, 27 and 21 uA off in the table above. The sampler and pick-off inputs belong to the samplers' offset and kickback and to the counter clocks' timing, so each needs its own check before it shrinks. The ring's start at ss_1v62_m40 has to be brought back near the wanted phase first, since no sizing can be judged while the ring does not lock there. The same 60 ns rerun of the lock-range deck with the present cells shows what moved it. There RUN rises 0.72 ns after REF, PH0 first rises 470 ps after the next REF edge, about 3.7 ns after RUN, and the pulse pulls it to 250 ps within three cycles. With the minimum latch, stage 1 leaves its reset state 0.4 ns after RUN instead of about 1.9 ns, so the whole ring starts about 1.5 ns earlier against REF. The latch at minimum alone does not explain it: the present cells with only the latch changed (same deck, same VCTRL) leave the reset state 1.6 ns after RUN. With the starve devices, bias cell and pulse-generator copies changed and the latch as it is (same deck, VCTRL 0.957 V), PH0 and PH8 cross 0.09 ns after RUN and again 1.61 ns after it: stage 1 is no longer in its reset state when RUN rises. This is the weakness that `signoff/pending` lists as ring_reset_at_ss (the reset device of stage 1 loses to its pull-down at ss_1v62_m40 while RUN is low), and it decides where the ring starts. The reset device has to hold stage 1 against the new starve devices before the release timing can be judged. Either the release of the main ring moves by that much, or the stage keeps its old start from reset.

One trial of that: attempt 1 with the reset device of every stage doubled (W=2) gave no lock-range figure at ss_1v62_m40, because the bench's own search for the main ring's VCTRL did not come within 1 ps of 4 ns in its six steps (`signoff sim signoff/ramtof.toml lockrange --corner ss_1v62_m40` on a working copy); it was not looked into further.


## Attempt 2 (adopted)

Attempt 1's starve devices, latch and lean bias, with these changes, each made after a run on a working copy showed its need:

- Wire estimates in the schematic from the extraction of the drawn core (`layout/phase_wiring.py`): each phase's coupling to its complementary phase and the rest to VSS, INJ, the pick-off nodes, PB, NB, RUN and REF in `ramtof_ilo`, the starve nodes in `ramtof_ring_stage`, every internal node of `ramtof_pulse_gen`. The LVS netlists of the core and of these two leaves (`layout/lvs_netlist.py`) drop them again, and the core's configuration takes the two leaves from there.
- The pick-off's met4 runs to stage 1 turn 2.4 um apart instead of 0.8 um: the coupling between X and Y, which switch in opposite directions, fell from 10.3 to 7.4 fF, and active power with the drawn core by 0.039 mW (2.508 to 2.470 mW, power bench on the drawn core).
- Bias with PB at 0.25 and NB at 0.3 of a ring starve (converter W=9.4, two res_high_po of l=0.8 in series). Both lines set the pole, since lowering either ratio lowered it. Three other splits were run (loop bench at tt_1v80_25 and ff_1v98_105, tuning row at ss_1v62_m40): 0.2 and 0.4 (bias pole 17.8 / 16.8 MHz, 4.79 times the slow crossover at ff_1v98_105), 0.3 and 0.25 with the converter scaled (20.0 / 18.9 MHz, but the extracted ring at ss_1v62_m40 only reached 3.97 ns, because the stronger PB diode holds PB higher at the top of the range), and 0.25 and 0.2 (16.8 MHz at tt_1v80_25).
- The inverter and latch NMOS of the ring stage are nfet_01v8_lvt. With attempt 1's stage, the ring at ss_1v62_m40 locked near the top of its range, where Kvco fell to 134 to 160 MHz/V: the slow gear crossed over at 0.7 to 0.8 MHz, and a cold start at ss_1v62_m40 reached READY only at 2.75 us with the replica 0.13% off. The lvt NMOS raise Kvco at ss_1v62_m40 to 392 MHz/V (inverter only, where the boosted gear kept 43.3 deg at ss_1v62_m40 against 47.3) or 349 MHz/V (inverter and latch, 46.9 deg), and lower the thresholds' mismatch. The layout draws the lvtn implant (`layout/drawing.py`).
- The schematic with the drawn wiring showed that the injection pulse is set by the pulse generator's wiring: with 10 fF on the delay node and 14 fF on PULSEB the pulse was 600 to 740 ps wide at ss_1v62_m40 (fine bench), PH0 was pulled 90 to 140 ps early and the whole-macro offset at ss_1v62_m40 moved by 16 LSB. A stronger delay starve alone made the pulse collapse at ss_1v62_m40 (no INJ crossing at 2.8 um), because the pulse then ended before PULSEB had fallen. A scratch deck of the generator and the bias cell at each corner's locked VCTRL (it reproduces the fine bench's pulse within 1 ps at tt_1v80_25) set the chain: a wide lvt NAND stack (W=4), a wide pull-up on the delay input (W=4), a wider INJ driver (W=4) and the delay starve at 4.5/0.625 give 236 / 253 / 240 ps at ss / tt / ff with the pulse at 1.54 V or more.
- The model bench's stage-noise run failed at ss_1v62_m40 with the lvt latch ("the stage is not at its crossing"): its DC sweep of the input level rested in one of the latch's stable states at low levels and crossed the input there, at 0.30 V, and the operating point at that level was latched. The true crossing, on the branch where both outputs are equal, lies at 0.71 V. The run now takes the last crossing of the sweep (`cross=last`), and the bench still checks that the operating point has both outputs equal. Its wire loads are the extraction's (6 fF to VSS and 2.75 fF between complementary phases).
- The injector is back at W=2: at W=1 or 1.5 with a pulse of about 300 ps the main ring did not lock at ss_1v62_m40 (fine bench without mismatch, PH0 drifting by 5 to 9 ps a cycle).
- The reset device of every stage is W=2. It was not checked apart from the rest whether W=1 would do.
- The pick-off latch's PMOS loads are W=0.7 (L=0.35). With everything above, active power with the drawn core was 2.511 mW (power bench on the drawn core, tt_1v80_25), and a leaner NB branch (0.25) gave 2.500 mW but put the bias pole at 4.73 times the slow crossover at ff_1v98_105. The pick-off turned out to be the larger lever, because its inputs fight the cross-coupled PMOS for as long as the slow phase edge takes. Variants, each redrawn and extracted (power bench on the drawn core at tt_1v80_25, model bench on the schematic at ss_1v62_m40 and ff_1v98_105):

| Pick-off inputs (and dummies), PMOS loads | Active power, drawn core | ss_1v62_m40 | ff_1v98_105: REF to CK0, capture margin |
|---|---|---|---|
| W=1, 1/0.35 (as before) | 2.511 mW | REF to CK0 636 ps | not run |
| W=0.5, 0.42/0.35 | 2.412 mW (with NB at 0.25) | no CK0 edge within a period of the crossing | 518 ps, 0.397 ns |
| W=1, 0.42/0.35 | 2.437 mW | no CK0 edge | 395 ps, 0.515 ns |
| W=0.75, 0.42/0.35 | 2.424 mW | no CK0 edge | 439 ps, 0.475 ns |
| W=1, 0.7/0.35 (adopted) | 2.478 mW | 593 ps, capture margin 0.423 ns | 421 ps, 0.493 ns |
| W=0.75, 0.7/0.35 | 2.467 mW | 650 ps, capture margin 0.369 ns | 469 ps, 0.444 ns |

With the 0.42 um loads X and Y do not rise within a period at ss_1v62_m40, so the counters lose their clock there. The adopted pick-off moves CK0 against REF to 593 ps at ss_1v62_m40 and 421 ps at ff_1v98_105, against the 696 and 326 ps, each with 100 ps either way, that the flow's SDC assumes; `signoff/pending` lists that (sdc_ck0_latency).

Runs on the adopted cells or on the step before the pick-off change (working copies, before the CI run):

- Tuning row, extracted: 2.48 / 3.81 / 1.98 ns (before the pick-off change).
- Loop bench: slow gear 49.2 / 58.3 / 48.8 deg, boosted gear 36.3 / 52.4 / 29.6 deg, bias pole 18.9 / 26.7 / 17.8 MHz, 5.5 / 24.1 / 4.84 times the slow crossover, Kvco 867 / 229 / 1054 MHz/V (tt and ff with the pick-off inputs at W=0.5, ss before the pick-off change).
- Lock range 4 / 4% at tt_1v80_25 and ff_1v98_105 and 3.5 / 3% at ss_1v62_m40 (REF slow / fast, before the pick-off change); 4 / 3.5% at ss_1v62_m40 with the pick-off inputs at W=0.5.
- Fine bench at ss_1v62_m40 with mismatch, 10 samples: 0.05 to 0.115 LSB (before the pick-off change), against 0.296 LSB on the earlier cells.
- Whole macro at ss_1v62_m40: 0.667 LSB of error after the offset, the same 4 stops lost as before, locked in the wanted polarity (before the pick-off change). Cold start at ss_1v62_m40: READY at 2.34 us with the replica 0.099% off (before the pick-off change; 1.60 us and 0.087% on the earlier cells), because Kvco there is 229 against 363 MHz/V.
- Delay from REF to the PH0 crossing at tt_1v80_25 (fine bench without mismatch, pick-off inputs at W=0.5): 211 ps on the extracted core (`signoff sim layout/extracted.toml fine`) against 205 ps on the schematic with the new wire estimates, so the offset that the schematic gives now holds for the drawn core within a few ps.
- Power-down current at ff_1v98_105: 0.046 uA analog with the lvt ring (before the pulse-generator change).

The CI run of the adopted cells gives every row at every corner; its figures are in the README.
