# Injection too weak for 3% lock range at ss_1v62_m40

At ss_1v62_m40 the ring slipped about 120 ps a cycle with REF moved by -3% or +3%, so the lock range there is well under 1% (`signoff sim signoff/ramtof.toml lockrange --corner ss_1v62_m40`). A pulse generator run at that corner showed why: the injector gate pulse reached only 1.03 V of 1.62 V. The NAND stack and the hvt driver of INJ are slow at -40 C, while the starved delay tracks the ring and stays short, so the pulse ends before INJ has risen.

A wider NAND stack, an INJ driver of W=8 and an nfet_01v8_lvt injector were tried. They still slipped at ss_1v62_m40 and raised dnl_lsb at tt_1v80_25 from 0.09 to 0.35, so they were taken back. This is not fixed yet. The pulse needs logic that is fast against the starved delay at ss, for example a standard-threshold INJ driver behind a series switch that is off in power-down, with the pulse width held near 175 ps at tt.
