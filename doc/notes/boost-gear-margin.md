# Boosted gear below 45 degrees

The loop bench now composes both gears at every corner. In the boosted gear (FAST high) the seven boost units drive VCTRL directly and a res_high_po of about 4.5 kohm with its switch shunts the 9 kohm zero resistor, so the transimpedance is taken from two .ac runs of the filter (current into CPOUT and into VCTRL). The locked row reads the worse gear.

Attempt 1, the gear as built, with the boost matched to the main pump (`signoff sim signoff/ramtof.toml loop --corner CORNER`, schematic):

| Corner | Slow gear margin | Slow crossover | Pole ratio | Boosted margin | Boosted crossover | Pole ratio |
|---|---|---|---|---|---|---|
| tt_1v80_25 | 49.35 deg | 2.41 MHz | 4.94 | 22.57 deg | 7.31 MHz | 1.63 |
| ss_1v62_m40 | 50.99 deg | 1.20 MHz | 12.5 | 29.68 deg | 6.13 MHz | 2.45 |
| ff_1v98_105 | 46.55 deg | 2.58 MHz | 4.62 | 20.09 deg | 7.12 MHz | 1.67 |

The bias-line pole lies at 11.9 to 15 MHz, so both gears must cross below about 2.4 MHz at ff_1v98_105 to keep it five times above. A linear gear cannot then slew faster than the slow one. With the zero a fixed factor below the crossover, the slew rate Icp/C1 is at most the square of the crossover over that factor times Kvco, which the slow gear already uses. The boosted gear therefore needs either faster bias lines (about 35 MHz for an 8x boost, for which the doubled PB branch in `loop-bias-line-pole.md` reached only 20 MHz for 90 uW more, against an active power already at its limit) or a boost that adds no small-signal gain, such as boost units that fire only when a pump pulse outlasts a dead zone longer than the detector's reset overlap. Neither is built. The slow gear also misses the pole ratio of 5 at tt_1v80_25 (4.94) and ff_1v98_105 (4.62).

Attempt 2, doubled bias branches (bias-line pole 22.5 MHz at tt_1v80_25 and ff_1v98_105, 28.3 MHz at ss_1v62_m40, see `loop-bias-line-pole.md`), the zero resistor raised to about 14 kohm and the shunt to about 2.3 kohm. At ss_1v62_m40 the boosted gear first fell to 13.7 degrees, because the shunt switch, a standard NMOS and PMOS with VCTRL near 0.92 V, is hardly on at 1.62 V and -40 C, so the full zero resistor stayed in the boosted gear and its ripple-capacitor pole sat at 11 MHz. The switch's PMOS is now an lvt device (8/0.35), which conducts there. An lvt NMOS (4/0.15) beside it was tried too, but its junctions leak about 16 pA into the held filter at ff_1v98_105, which turned the 1 ms hold's droop from a 0.2 mV rise into a 0.63 mV fall and moved the wake there from 476 to 516 ns (`signoff sim signoff/ramtof.toml wake --corner ff_1v98_105`, and the wake bench's hold deck run alone with each switch), so the NMOS stays a standard 2/0.15 device. Loop bench with the lvt PMOS and the standard NMOS, schematic, with the PFD's wire loads added:

| Corner | Slow gear margin | Slow crossover | Pole ratio | Boosted margin | Boosted crossover | Pole ratio |
|---|---|---|---|---|---|---|
| tt_1v80_25 | 50.48 deg | 3.53 MHz | 6.35 | 39.33 deg | 6.63 MHz | 3.39 |
| ss_1v62_m40 | 58.10 deg | 1.69 MHz | 16.8 | 47.06 deg | 5.22 MHz | 5.42 |
| ff_1v98_105 | 51.16 deg | 3.75 MHz | 5.99 | 33.80 deg | 6.39 MHz | 3.52 |

The slow gear now keeps the pole ratio of 5 at every corner. The boosted gear still misses 45 degrees at tt_1v80_25 and ff_1v98_105, where its zero, set by the shunted resistor, lies only about a factor of two below its crossover. Lowering the shunted resistance further moves the zero up towards the crossover, and raising it moves the crossover towards the bias-line pole. An estimate from the zero, the bias-line pole and the ripple-capacitor pole alone (not simulated) puts the best margin with 14 uA of boost near 40 degrees, so a smaller boost or a boost without small-signal gain (above) is what is left.
