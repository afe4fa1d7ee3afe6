# Boosted gear below 45 degrees

The loop bench now composes both gears at every corner. In the boosted gear (FAST high) the seven boost units drive VCTRL directly and a res_high_po of about 4.5 kohm with its switch shunts the 9 kohm zero resistor, so the transimpedance is taken from two .ac runs of the filter (current into CPOUT and into VCTRL). The locked row reads the worse gear.

Attempt 1, the gear as built, with the boost matched to the main pump (`signoff sim signoff/ramtof.toml loop --corner CORNER`, schematic):

| Corner | Slow gear margin | Slow crossover | Pole ratio | Boosted margin | Boosted crossover | Pole ratio |
|---|---|---|---|---|---|---|
| tt_1v80_25 | 49.35 deg | 2.41 MHz | 4.94 | 22.57 deg | 7.31 MHz | 1.63 |
| ss_1v62_m40 | 50.99 deg | 1.20 MHz | 12.5 | 29.68 deg | 6.13 MHz | 2.45 |
| ff_1v98_105 | 46.55 deg | 2.58 MHz | 4.62 | 20.09 deg | 7.12 MHz | 1.67 |

The bias-line pole lies at 11.9 to 15 MHz, so both gears must cross below about 2.4 MHz at ff_1v98_105 to keep it five times above. A linear gear cannot then slew faster than the slow one. With the zero a fixed factor below the crossover, the slew rate Icp/C1 is at most the square of the crossover over that factor times Kvco, which the slow gear already uses. The boosted gear therefore needs either faster bias lines (about 35 MHz for an 8x boost, for which the doubled PB branch in `loop-bias-line-pole.md` reached only 20 MHz for 90 uW more, against an active power already at its limit) or a boost that adds no small-signal gain, such as boost units that fire only when a pump pulse outlasts a dead zone longer than the detector's reset overlap. Neither is built. The slow gear also misses the pole ratio of 5 at tt_1v80_25 (4.94) and ff_1v98_105 (4.62).
