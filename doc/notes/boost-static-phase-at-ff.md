# Static phase error under the boost at ff_1v98_105

Once the boost had to wait for LOCK (`boost-exit-phase.md`), a cold start at ff_1v98_105 stayed in the boosted gear for more than 1 us. A run of the startup deck alone to 650 ns, with UP, DN, LOCK and CKR saved (schematic), shows why. From about 520 ns the replica settles 0.25 ns ahead of REF, with VCTRL steady at 0.802 V, while every cycle gives a 430 ps DN pulse against a 150 ps UP pulse. The boosted pump therefore has a net pull-up of about 1 uA that only a standing DN pulse balances, and 0.25 ns lies outside the lock detector's 0.2 ns window, so LOCK never holds. The slow gear, whose 2 uA pump sees no such pull, locks the same replica at zero error on the wake bench.

The cause has not been traced. The up and down boost paths differ (one NAND against a NAND and an inverter, and a series enable on the down side), and their current sources see different drain capacitance, so the charge that each injects per pulse differs. None of this is mended. The boost now also ends 96 REF cycles after its step run, which at this corner ends it before LOCK would, as the step run alone did before.
