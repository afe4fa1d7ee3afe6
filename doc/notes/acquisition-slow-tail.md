# Slow tail of the replica loop's phase settling

With the replica and the detector released from REF, the whole macro converts at all three corners, but the wake misses 500 ns at ff_1v98_105 and the replica is not yet settled at READY at tt_1v80_25. Both come from how slowly the replica's phase against REF settles in the slow gear. The phase below is the replica's CKR rising edge against the nearest REF rising edge, read from the wake runs' CKR waveform (`signoff sim signoff/ramtof.toml wake --corner ...`, schematic).

| ns after PD release | 60 | 160 | 200 | 300 | 400 | 420 | 500 | 600 |
|---|---|---|---|---|---|---|---|---|
| ff_1v98_105, phase in ns | 0.48 | 0.85 | 0.91 | 0.47 | 0.02 | -0.44 | -0.28 | -0.11 |
| tt_1v80_25, phase in ns | 0.57 | 0.31 | 0.27 | 0.38 | 0.13 | 0.10 | -0.05 | -0.11 |

The replica starts 0.5 ns behind REF. As its current comes on, the bias lines sag for about 50 ns, so it first falls back by up to 0.9 ns at ff_1v98_105. The loop then pulls the phase in at about 5 ps a cycle, the tail of a type-II loop whose zero sits at a fifth of the crossover. The lock detector's window is about 0.2 ns, so ACQUIRE ends only at 398 ns at ff_1v98_105. The main ring's start then loads the bias lines once more and throws the replica back by 0.5 ns, and MAIN needs another 244 ns of lock. At tt_1v80_25 READY comes at 456 ns, while the phase still moves by 6 ps a cycle, which is 0.15% of the period. At ss_1v62_m40, where the slow gear's crossover is 1.2 MHz, the same tail holds a cold start in ACQUIRE from 1.06 us, when the boost ends, to 2.30 us, and READY comes at 3.13 us.

Ways that are open, none made yet:
- Move the filter zero closer to the crossover, which shortens the tail but costs slow-gear margin, now 46.5 degrees at ff_1v98_105.
- Keep the replica running, with the detector idle, from the start of the BIAS state, and restart it on a REF edge when acquisition begins, so it starts on settled bias lines.
- Start the main ring with a share of its current already drawn from the bias lines, so its release does not throw the replica back.

## Faster loop and the boost's exit

The bias lines were then made twice as fast and the zero resistor 1.6 times larger (`loop-bias-line-pole.md`), which moves the crossover, the zero and with them the tail's time constant by about 1.5. With that alone the wake met 500 ns at every corner on the wake bench (first code 348, 292 and 476 ns at tt_1v80_25, ss_1v62_m40 and ff_1v98_105, `signoff sim signoff/ramtof.toml wake --corner CORNER`, schematic, before the PFD's wire loads and the boost switch's lvt PMOS went in). A cold start was still held by the same tail, because the boost ended with the replica's phase up to 0.44 ns out (`boost-exit-phase.md`). The boost now also waits for LOCK, and a cold start reaches READY at 1.37 us at ss_1v62_m40 (`signoff sim signoff/ramtof.toml startup --corner ss_1v62_m40`), against 3.13 us before.

The other two ways above (restarting the replica on settled bias lines, and pre-loading the bias lines for the main ring's start) were not needed and were not built.
