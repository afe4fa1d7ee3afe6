# READY before the replica has settled to 0.1%

The startup and wake benches now measure the replica period over the 16 REF cycles after READY and give READY no figure when it is more than 0.1% from 4 ns. With the matched pump and the release cell, the first runs (schematic) gave:

| Run | READY after PD release | Replica period after READY |
|---|---|---|
| startup, ff_1v98_105 (`--out build/sim-su2-ff`) | 1.740 us | 3995.39 ps (-0.115%) |
| wake, tt_1v80_25 (`--out build/sim-wk-tt_1v80_25`) | about 0.35 us | 3993.27 ps (-0.168%) |
| wake, ff_1v98_105 (`--out build/sim-wk-ff_1v98_105`) | none in 650 ns | none |

Every code after READY in these runs lay within 0.75 LSB of its interval, so the main ring locked in the wanted polarity, but the replica was still running fast after the main ring's start had disturbed the bias lines. LOCK is a phase threshold of 0.14 to 0.26 ns, and 16 REF cycles of it bound the mean frequency error only to about 0.6%.

At ff_1v98_105 the wake from a held filter stayed in acquisition until 498 ns, against a READY at 460 ns before the change. When RUN rises the replica's pick-off gives a CKR edge within about 0.2 ns, so the detector pumps down for most of a REF period and VCTRL drops (0.78 to 0.62 V at this corner, `bias-start-up.md`). The matched up current is now 1.90 uA instead of 2.24 uA, so the recovery from that drop is slower.

Two changes are open. The detector could be released on the REF falling edge after RUN, by a second release cell in `ramtof_loop`, so that the pick-off edge is never seen. READY could then wait for the loop to settle after the main ring's start by a count that the period figure sets at each corner, within the wake budget.

Attempt 1 at the first of these, not adopted: the detector was released by a kit flop (dfrtn_1) on the REF falling edge after RUN, in a copy of `ramtof_loop`, and the wake bench was run at ff_1v98_105 (schematic). The main ring was armed at 390 ns instead of 498 ns, READY rose at 548 ns and the first code came 584 ns after PD release, against the 500 ns limit. The main-ring phase took 164 ns there, because LOCK kept dropping while the loop recovered from the main ring's start. The change was checked at this corner only and is not in the cells.
