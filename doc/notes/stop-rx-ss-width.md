# Stop pulse width at ss_1v62_m40

The first pulse-width delay had one NMOS-starved and one PMOS-starved stage. At ss_1v62_m40 the hvt PMOS stage stretched the pulse to 2.2 ns (1.14 ns at tt_1v80_25). The delay now uses a single NMOS-starved stage with a MIM load and squaring inverters, giving 0.69, 0.92 and 1.63 ns at ff, tt and ss.

The same run stopped with a fatal BSIM parameter check (negative Dsub and Pclm) for pfet_01v8_hvt at W=0.42 L=0.5 at the ss corner only. The keeper device uses L=1 instead. Check any new hvt size at ss before you use it.
