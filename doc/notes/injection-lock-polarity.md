# Injection lock polarity follows the RUN release

The injector across the stage 1 outputs is symmetric, so it can lock either the rising or the falling crossing of PH0 - PH8 to the pulse. The reset state starts the ring with PH0 - PH8 crossing up about one stage delay after RUN rises. When RUN rose 2.6 ns after a REF edge in a scratch run, the ring locked with PH8 at t_inj, which would put every fine code 8 LSB off.

You must release RUN shortly after a REF rising edge (within about 1 ns), as the wake sequence does. The fine and lock-range benches release it 0.3 ns after a REF edge.
