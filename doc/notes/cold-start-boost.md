# Cold start too slow, and a pump boost that did not fix it

From a discharged filter the replica ring does not run, so UP stays high and the 2 uA pump charges the 25 pF filter at about 0.08 V/us. Once the ring runs, the detector's average current falls with the frequency error, so the approach is exponential with a time constant of C f_REF / (Icp Kvco), about 3.5 us at tt_1v80_25 and 8 us at ss_1v62_m40. READY therefore comes after about 10 us, against the 3 us of the specification. The startup bench stops at 1.2 us and prints no figure, and the row stays pending.

One fix was tried and taken out again. Seven more pump fingers (16 uA in all, no cascode) were switched in by a new logic output, FAST, during acquisition.

- With FAST ending at the first REF cycle that showed LOCK and one replica step, it ended after 275 ns. LOCK reads high while the ring has no bias, and a replica that had just started to run slowly gave one step. VCTRL was 0.44 V after 3.1 us (startup bench at tt_1v80_25 with its limit raised to 3.1 us).
- With FAST ending after eight REF cycles in a row with one replica step each, VCTRL rose at 0.6 V/us as designed, and the replica reached 220 MHz after 1.45 us (a copy of the same deck with more nodes saved). The logic was still in acquisition at 2.1 us. The composed loop gain with 15 uA and the same filter has 3 to 11 degrees of phase margin at tt_1v80_25 and ff_1v98_105, because the crossover moves up to the 12 MHz bias-line pole, so the boosted loop rings around lock.
- FAST was also on after every wake from a held filter. At ff_1v98_105 the wake bench then never left acquisition in its 650 ns (`signoff sim signoff/ramtof.toml wake --corner ff_1v98_105`), where it had given READY at 480 ns without the boost.

The cold start needs an acquisition aid that keeps the phase margin and acts only when the replica misses REF cycles, for example a gear shift that lowers the zero resistor together with the boost, or a frequency-locked coarse step in the logic before the PFD takes over. That is open.
