# Wake-up stalls at ss_1v62_m40: the replica loop holds a half-cycle phase error

Once the logic outputs carry their corner's Liberty delay in d_cosim (1077 ps at ss_1v62_m40), the whole-macro runs no longer reach READY at ss_1v62_m40 (macro and wake benches of the CI run on commit 01f3a21). At tt_1v80_25 the macro still converts, with READY at 346 ns. At ff_1v98_105 READY comes, but only at 646 ns in the macro run, after about 410 ns in acquisition, so the wake misses 500 ns there for another reason, which has not been traced yet.

A shortened copy of the ss macro deck (450 ns, schematic, REF, VCTRL, CKR, LOCK, RUN, FAST, UP and DN written out) shows the cause:

- RUN reaches the rings and the PFD 1.55 ns after the REF edge that the logic acts on, and the replica's first CKR edge comes 1.83 ns after a REF edge.
- The replica then runs at the right frequency (3.997 ns), because the filter starts from the searched VCTRL, but its CKR edge drifts to 2.04 ns after REF and stays there. VCTRL holds at 0.925 V from 150 ns to 450 ns.
- UP and DN both pulse every cycle, each about 1.3 to 1.6 ns wide, and their charges cancel. The PFD resets for about 1.06 ns at this corner (loop bench), so a REF or CKR edge that arrives while the reset is still high is lost, and a phase error near half a period becomes a second stable point of the loop.
- LOCK stays low, so the sequencer waits in acquisition and READY never rises.

The old runs released RUN 1 ps after REF, so the replica started with a small phase error and the loop pulled in before the false point could hold. This is the hazard that R26 describes for the main ring, here on the replica.

The fix is not made yet. Two ways are open: release the replica ring and the PFD from REF inside the analog macro, as `ramtof_release` does for the main ring, so the loop starts with a phase error of about one stage delay whatever the logic's delay; and shorten the PFD reset at ss_1v62_m40 to well under a quarter period, so no edge falls inside it. The rows that this blocks (conversion at ss and ff, wake, bad stops) stand in `signoff/pending`.

## Fix

The replica ring and the detector are now released from REF inside `ramtof_loop`. A `ramtof_release` cell starts the replica on the first REF rising edge after the logic's RUN, and a kit `dfrtn_1` enables the detector on the REF falling edge after that. The replica's first CKR edge then falls 0.5 to 1 ns after a REF edge at every corner, whatever the logic's delay, and the detector's first pair of edges is a REF edge followed by that CKR edge. The pump, the filter and the lock detector still take the logic's RUN.

With this change the wake bench at ss_1v62_m40 (`signoff sim signoff/ramtof.toml wake --corner ss_1v62_m40`, schematic, trtol 7 at a 50 ps cap) reached READY at 360 ns and the first code at 380 ns, with the replica period 0.004% from 4 ns over the 16 REF cycles after READY. The whole-macro run at the same corner converted its sweep. The replica search now gives the ring one REF edge, because the replica no longer starts without one.
