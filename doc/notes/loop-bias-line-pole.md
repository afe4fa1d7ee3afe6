# Replica loop margin lost to the bias-line pole

The loop bench composes the open-loop gain from the filter impedance, the VCTRL to PB and NB transfer of ramtof_bias loaded by both rings, the replica gain and the pump current. With the present bias cell the bias lines have their -3 dB point at 9.5 MHz at tt_1v80_25, 11.9 MHz at ss_1v62_m40 and 6.7 MHz at ff_1v98_105, close to the loop crossover of 4 to 7 MHz. The phase margin is 16, 33 and 9 degrees at those corners (`signoff sim signoff/ramtof.toml loop --corner CORNER`). Recomposed with the bias transfer set to 1, the tt_1v80_25 loop has about 58 degrees. In an earlier tt_1v80_25 run the NB line alone sat at 5.6 MHz and PB at 10.6 MHz, so NB is the slower line.

The crossover cannot be moved down far enough from the filter side. For 45 degrees the crossover would have to fall to about 1.2 MHz, which needs about 25 times less Icp x Kvco / C, so either a filter of several hundred picofarads or a pump current under 1 uA. Neither fits the area, the 20 uA pump or the cold-start time.

The bias lines must be driven harder so that their pole lies at least five times above the crossover, about 35 MHz or more at every corner. The NB diode (W/L 2/1.25, driving about 2.7 pF of starve gate in the two rings) is the first to speed up.


## Doubled PB branch, not adopted

Doubling the PB branch was simulated and then taken back. The converter was made twice as wide with half the degeneration (two equal res_high_po resistors in parallel) and the PB diode was made 1.2 of a ring starve device, so PB against VCTRL and Kvco stayed the same. A scratch .ac run of the bias loaded by both rings, with the same VCTRL-to-line transfer as the loop bench, gave these -3 dB points:

| Corner | VCTRL | Present cell | Doubled PB branch | Bias cell power, present | Doubled |
|---|---|---|---|---|---|
| tt_1v80_25 | 0.824 V | 11.9 MHz | 20.0 MHz | 232 uW | 323 uW |
| ss_1v62_m40 | 0.922 V | 15.0 MHz | 23.8 MHz | 219 uW | 306 uW |
| ff_1v98_105 | 0.801 V | 11.9 MHz | 18.9 MHz | 304 uW | 419 uW |

With it, the lock-range bench slipped at -3% at ff_1v98_105 (`signoff sim signoff/ramtof.toml lockrange --corner ff_1v98_105`, lock_drift_ps_minus3 = 4124 against 1.65 with the present cell), although the fine bench improved. At tt_1v80_25 dnl_lsb went from 0.096 to 0.090 and lock_drift_ps from 3.7 to 0.5, and at ff_1v98_105 the main ring was locked inside the bench window (t_inj_ps = 120, lock_drift_ps = 1.9, dnl_lsb = 0.042), which it is not with the present cell. With the present cell that -3% run already ends locked with the wrong polarity (see the note on lock polarity at ff_1v98_105), so the faster lines expose a weakness rather than cause it. The doubled branch should go in once that is fixed. The NB line then becomes the slower one (17.8 MHz at tt_1v80_25, with PB at 26.7 MHz), and also doubling the NB branch reached only 22.5 MHz for 164 uW more than the present cell.

## Doubled PB and NB branches, adopted

The wake at tt_1v80_25 and ff_1v98_105 and the cold start at ss_1v62_m40 were held by the slow tail of the replica loop's phase settling (`acquisition-slow-tail.md`), whose time constant is set by the filter zero, a fifth of a crossover that the bias-line pole capped. Both branches of `ramtof_bias` are now doubled: the converter is twice as wide with two degeneration resistors in parallel, the PB diode is 1.2 of a ring starve device, and the NB mirror and diode are twice their former size, so PB and NB against VCTRL and Kvco stay as they were. The zero resistor went from about 9 to about 14 kohm, which moves the crossover, the zero and the ripple pole up together by about 1.5.

Loop bench (`signoff sim signoff/ramtof.toml loop --corner CORNER`, schematic):

| Corner | Bias-line pole | Slow crossover | Slow margin | Pole ratio |
|---|---|---|---|---|
| tt_1v80_25 | 22.5 MHz | 3.53 MHz | 50.5 deg | 6.35 |
| ss_1v62_m40 | 28.3 MHz | 1.69 MHz | 58.1 deg | 16.8 |
| ff_1v98_105 | 22.5 MHz | 3.75 MHz | 51.2 deg | 5.99 |

The lock-range bench, which slipped at -3% at ff_1v98_105 with the doubled PB branch before the polarity fix, now holds 4.0 / 3.5 / 3.5% with REF slow and 4.0% with REF fast at tt / ss / ff (`signoff sim signoff/ramtof.toml lockrange --corner CORNER`). The power-down current at ff_1v98_105 is unchanged at 4.25 uA.
