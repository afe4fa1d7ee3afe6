# Loop crossover moved below the bias-line pole

The first loop used a 20 uA pump and a 2.9 kohm zero resistor, which put the crossover at 4 to 7 MHz, on top of the 7 to 12 MHz pole of the PB and NB lines. The loop bench gave 16, 33 and 9 degrees of phase margin at tt_1v80_25, ss_1v62_m40 and ff_1v98_105. In the first whole-macro run at tt the loop then rang for several hundred nanoseconds after the main ring was released, so the lock detector kept dropping LOCK and READY never rose.

The pump now sources and sinks about 2 uA and the zero resistor is about 9 kohm, with the same 24 pF and 1 pF capacitors. The crossover falls to about 2.5 MHz at tt, and the loop bench gives 49.2 degrees at tt_1v80_25 and 51.4 degrees at ss_1v62_m40. The price is slew: from a discharged filter VCTRL rises at about 0.08 V/us, so a cold start takes several microseconds. Raising the bias-line pole is the way to get the bandwidth back.
