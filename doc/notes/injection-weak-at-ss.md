# Injection too weak for 3% lock range at ss_1v62_m40

At ss_1v62_m40 the ring slipped about 120 ps a cycle with REF moved by -3% or +3%, so the lock range there was well under 1% (`signoff sim signoff/ramtof.toml lockrange --corner ss_1v62_m40`, drift 4124 ps at -3% and 904 ps at +3%). A pulse generator run at that corner showed why. The injector gate pulse reached only 1.03 V of 1.62 V with the ring as load (1.21 V into a single injector device). The hvt pull-up of INJ is slow at -40 C, while the starved delay tracks the ring and stays short, so the pulse ended before INJ had risen. The injector source sits near the 0.81 V crossing, so at that corner nearly all of the gate swing is needed.

A wider NAND stack, an hvt INJ driver of W=8 and an nfet_01v8_lvt injector were tried first. They still slipped at ss_1v62_m40 and raised dnl_lsb at tt_1v80_25 from 0.09 to 0.35. A pfet_01v8 pull-up of L=0.35 (low leakage without a switch) was weaker than the hvt one at every corner.

The INJ pull-up is now a standard-threshold pfet_01v8 of W=2 behind a wide hvt switch. The switch is driven from an inverted RUN, so it is off in power-down and the pull-up leaks nothing there. The pulse then reaches 1.49 V at ss_1v62_m40 into one injector device. At tt_1v80_25 it stays close to the earlier pulse, so DNL does not move. A pull-up of W=3 gave 1.52 V at ss but widened the tt pulse to 181 ps and raised dnl_lsb to 0.114.

| Corner | lock_drift_ps_minus3 | lock_drift_ps_plus3 | pulse_ps (fine bench) | dnl_lsb, no mismatch |
|---|---|---|---|---|
| tt_1v80_25 | 0.07 | 0.01 | 175.2 | 0.096 |
| ss_1v62_m40 | 0.06 | 0.03 | 219.1 | 0.137 |
| ff_1v98_105 | 1.65 | 0.01 | 132.1 | 0.150 |

The stronger pulse at ss_1v62_m40 moves PH0 there by about 35 ps (skew_0_ps = -35.0), so dnl_lsb at that corner rose from 0.03 to 0.14. The ff_1v98_105 fine figure is not a locked one with either pulse generator. PH0 swings to about 230 ps before REF (320 ps with the earlier driver) and is still returning in the 32 to 48 ns window, so the earlier 0.03 and the present 0.15 both depend on where the window falls. The -3% run at ff_1v98_105 locks with the wrong polarity (see the note on lock polarity at that corner).
