# Boost left with the replica out of the lock window

With the doubled bias lines and the 14 kohm zero resistor (`loop-bias-line-pole.md`) the wake met 500 ns at every corner, but a cold start at tt_1v80_25 stayed in MAIN from 674 ns to past 1.2 us (`signoff sim signoff/ramtof.toml startup --corner tt_1v80_25`, schematic, which stopped at the bench's 50-minute limit, and the same deck run alone to 800 ns with LOCK, CKR, PB and NB saved). The boost had ended at 610 ns on its step count alone, sixteen REF cycles in a row with one replica step each, which the replica passes while its phase is still 0.44 ns ahead of REF. The slow gear took that error over, pulled it to about 0.15 ns within 40 ns, and then held it there in its tail, whose time constant is set by the zero at a fifth of the crossover (about 230 ns at tt_1v80_25). Four cycles of LOCK at 0.15 to 0.18 ns then started the main ring, whose release sped the replica up for about 40 ns and pushed its phase to 0.38 ns, outside the detector's 0.2 ns window. The tail brought it back at about 1 ps per ns, so LOCK stayed low for hundreds of nanoseconds. The averages of PB and NB over 20 ns moved only as VCTRL did, so the kick is a transient of the switching, not a shift of the bias.

The boost now ends only after its step run and then four more REF cycles of LOCK (`BOOST_LOCK_CYCLES` in `ramtof_ctrl`). LOCK reads high while the ring has no bias, so it is counted only once the step run is complete. The boosted gear, whose zero lies near its crossover, settles the phase in tens of nanoseconds, so the slow gear starts inside the window and the main ring's kick stays small.
