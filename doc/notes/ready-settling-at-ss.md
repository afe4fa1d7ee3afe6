# READY before the replica has settled, at ss_1v62_m40

With the steered pump (`boost-static-phase-at-ff.md`) the replica loop has no static phase error left, and in the CI run on commit c8c81ac (schematic) READY rose at ss_1v62_m40 at 1.61 us on a cold start (`startup`) and at 362 ns on a wake (`wake`), but the replica's period over the 16 cycles after READY was 4004.89 and 4005.19 ps, 0.12 and 0.13% off 4 ns against the 0.1% that the benches require. Neither run gives a figure, and the wake did not run its REF-gap case.

Cause, from those runs' events and figures: READY needs LOCK for 16 REF cycles in MAIN, and LOCK is a phase window of about 0.2 ns. A period 5 ps long moves the phase by 80 ps over those 16 cycles, well inside the window, so the logic cannot tell a replica still in the slow gear's tail from a settled one. The slow gear crosses at 1.68 MHz at ss_1v62_m40, half the other corners' rate, and its zero sits at a fifth of that, so the tail there lasts longest. Before the pump was steered, the standing phase offset kept LOCK low for longer at this corner, so READY came later and happened to fall after the tail.

Not mended yet. Ways that are open:
- Judge the frequency as well as the phase: require LOCK over a longer run of cycles, or compare the replica's cycle count against REF over 64 cycles, at the cost of wake time at every corner.
- Shorten the tail: a zero nearer the crossover (costs slow-gear margin, now 58 deg at this corner), or a boosted gear kept for the first cycles of MAIN.
