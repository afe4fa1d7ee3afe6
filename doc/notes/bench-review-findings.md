# Bench review findings left open

A reading of the benches before release found two stimulus shortcuts that are not mended yet, because each needs a full rerun of its bench at every corner.

The fine bench measures sampler offsets with 16 extra samplers driven by a slow differential ramp from two ideal controlled sources, with no source impedance. The ramp is nearly DC, so the offsets should barely move, but the ring nodes that the samplers really sit on have an impedance, and the kickback seen there is not the same. The sources should drive the inputs through 50 ohm.

The lock-range bench sets VCTRL with a bench source straight onto the bias cell, where the fine bench goes through the filter cell. The bias lines see the same DC level either way, but the filter's switch and capacitors are missing from that bench.

Two test changes were made on the way and are kept. The lock-range unit test allows the bench's own 5 ps drift limit instead of 0.5 ps, because its synthetic square REF, sampled every 2 ps, shows 1.7 ps of spread from sampling alone. The wake bench judges SCKL edges only after PD release, as described in `wake-power-up-capture.md`.
