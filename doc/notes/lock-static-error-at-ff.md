# Static phase error above the lock threshold at ff

After a cold start at ff_1v98_105 the startup bench released the main ring at 1.6 to 1.75 us, but READY never followed within 4.5 us. A copy of the deck with the PFD outputs saved (to 2.3 us, from the version in which the boost still went through the hold switch) showed the replica settling 0.14 to 0.30 ns ahead of REF, with DN pulses 0.2 to 0.3 ns wider than UP, while VCTRL stayed flat. LOCK, whose threshold is 0.14 to 0.16 ns at this corner, therefore stayed low, and the logic never counted its 16 cycles.

A pump run at ff_1v98_105 with UP and DN pulsed together for 0.45 ns every 4 ns and the output held at 0.8 V gave a net 0.15 to 0.17 uA into the filter. The steady UP current is 0.47 uA above the DN current there, and switching adds to that. The loop cancels the net charge by widening DN, so the static phase error is about 0.3 ns. The cold-start boost fingers add about 0.03 uA of that when off. The wake and macro benches at this corner do reach READY, most likely while the phase error passes through the threshold as the loop settles after the main ring starts. Their LOCK waveforms were not saved, so this is not shown, and it would be luck rather than margin.

This is open. The up and down pump halves must match within about 0.05 uA at ff (a cascode on the up switch side, or a replica-biased up source), or the lock detector must judge the error against the static offset.

The pump halves were then matched in DC (`pump-mismatch-model-bins.md`), but the switching charge of each edge still left 0.2 to 0.34 ns; the pump now steers its currents with make-before-break dummy switches (`boost-static-phase-at-ff.md`).
