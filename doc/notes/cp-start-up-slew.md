# Charge pump bias slow after RUN

With the reference core at 1 uA, the mirror gate node (about 0.5 pF of PMOS gate) had to slew from VDD to its operating point on the core current alone. The pump delivered no current for about 200 ns after RUN rose, and the up source took about 400 ns to settle (scratch run with UP and DN held high at tt_1v80_25).

The bias branches now run at four times the core current, the pump devices are shorter (L = 0.5 um), and a 0.5 pF cap_mim_m3_1 from the inverted RUN to the mirror gate kicks that node most of the way down when RUN rises. The pump current now settles within about 40 ns at tt_1v80_25 and ss_1v62_m40. At ff_1v98_105 a net error of about 5 uA decays over a further 200 ns.
