# Replica loop margin lost to the bias-line pole

The loop bench composes the open-loop gain from the filter impedance, the VCTRL to PB and NB transfer of ramtof_bias loaded by both rings, the replica gain and the pump current. With the present bias cell the bias lines have their -3 dB point at 9.5 MHz at tt_1v80_25, 11.9 MHz at ss_1v62_m40 and 6.7 MHz at ff_1v98_105, close to the loop crossover of 4 to 7 MHz. The phase margin is 16, 33 and 9 degrees at those corners (`signoff sim signoff/ramtof.toml loop --corner CORNER`). Recomposed with the bias transfer set to 1, the tt_1v80_25 loop has about 58 degrees. In an earlier tt_1v80_25 run the NB line alone sat at 5.6 MHz and PB at 10.6 MHz, so NB is the slower line.

The crossover cannot be moved down far enough from the filter side. For 45 degrees the crossover would have to fall to about 1.2 MHz, which needs about 25 times less Icp x Kvco / C, so either a filter of several hundred picofarads or a pump current under 1 uA. Neither fits the area, the 20 uA pump or the cold-start time.

The bias lines must be driven harder so that their pole lies at least five times above the crossover, about 35 MHz or more at every corner. The NB diode (W/L 2/1.25, driving about 2.7 pF of starve gate in the two rings) is the first to speed up.

## Faster PB line

The PB branch of ramtof_bias now carries twice its former current. The converter is twice as wide with half the degeneration (two equal res_high_po resistors in parallel), and the PB diode is 1.2 of a ring starve device, so PB against VCTRL and Kvco are unchanged. A scratch .ac run of the bias loaded by both rings, with the same VCTRL-to-line transfer as the loop bench, gives these -3 dB points:

| Corner | VCTRL | Before | After | Bias cell power before | After |
|---|---|---|---|---|---|
| tt_1v80_25 | 0.824 V | 11.9 MHz | 20.0 MHz | 232 uW | 323 uW |
| ss_1v62_m40 | 0.922 V | 15.0 MHz | 23.8 MHz | 219 uW | 306 uW |
| ff_1v98_105 | 0.801 V | 11.9 MHz | 18.9 MHz | 304 uW | 419 uW |

The NB line is now the slower one (17.8 MHz at tt_1v80_25, with PB at 26.7 MHz). Also doubling the NB branch reached only 22.5 MHz at tt_1v80_25 for 164 uW more than the first version, so it was not done. Five times the crossover is still not reached, and the remaining step needs either more bias current or a lower crossover.
