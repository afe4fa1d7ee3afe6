# Cold start with matched pump halves

With the pump halves matched (`pump-mismatch-model-bins.md`), the boost units on one switch each, the main ring released by `ramtof_release` and the logic outputs delayed by their Liberty figures, the startup bench at ff_1v98_105 (`signoff sim signoff/ramtof.toml startup --corner ff_1v98_105 -j 1 --out build/sim-su2-ff`, schematic) ran as follows. FAST rose 94 ns after PD release, fell at 1.240 us, the main ring was armed at 1.572 us, and READY rose at 1.740 us. Three stops after READY gave codes within 0.5 LSB of their intervals, and the main ring locked in the wanted polarity, also when armed 0.5, 2.0 and 3.5 ns after a REF edge. The replica period over the 16 REF cycles after READY was 3995.39 ps, 0.115% short of 4 ns against the 0.1% that conversion needs, so the bench gives READY no figure. The loop is still settling from the main ring's start, and READY comes 16 REF cycles after the lock detector has held for the whole main-ring phase. A longer READY count would cost wake time at the same corner.

The static phase error of about 0.3 ns that kept LOCK low at this corner (`lock-static-error-at-ff.md`) is gone with the matched pump. LOCK is still a phase threshold of 0.14 to 0.26 ns, which with matched halves is crossed only while the loop settles, and the period check at READY is what proves the frequency.

## ss_1v62_m40

A loop-only transient at ss_1v62_m40 with FAST held high from a discharged filter (replica loop, main ring as a load, 1.6 us, a scratch deck) shows where the time goes. VCTRL rises at 0.57 V/us while the replica is stopped and reaches 0.62 V, where the replica starts, only after 0.9 us. From there the detector, whose REF-to-reset delay is 1.06 ns at this corner, keeps DN high for 20 to 26% of the time while the replica runs at 110 to 150 MHz, so the boosted net current is small and VCTRL gains only about 0.2 V/us. VCTRL was 0.78 V after 1.5 us, against 0.92 V at lock.

Attempts at this corner, in order:

1. Boost units on one switch each and matched to the main pump (this change). The up boost holds 14.0 uA up to 1.2 V in a DC sweep, against 9.6 uA before. The startup bench result is given in the list of open rows.
2. A 32 uA kick into VCTRL under FAST while the rings' NB line is below about 0.4 V. It never fired in the same loop-only transient (slew unchanged at 0.57 V/us), because the bias cell's start-up pull-down keeps lifting NB while the replica is stopped. Taken out again.
