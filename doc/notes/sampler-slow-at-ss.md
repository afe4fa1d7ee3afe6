# Sampler too slow at ss_1v62_m40

With a regular nfet_01v8 input pair, the sampler did not resolve a 5 mV input within a 1 ns clock at ss_1v62_m40. The phases cross near 0.81 V there, barely above the pair's threshold at -40 C, so the StrongARM outputs took more than 1 ns to fall to where the latch PMOS regenerates.

The lvt input pair roughly halves the resolution time. At ss_1v62_m40 a 5 mV input still needs about 1.5 ns from CK to Q, so it resolves only because the stop pulse is 1.63 ns wide there. A 200 mV input resolves in 0.65 ns. Note that a shorter stop pulse at that corner leaves near-crossing samplers undecided.
