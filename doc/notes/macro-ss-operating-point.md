# Whole-macro operating point at ss

With KLU, the macro bench at ss_1v62_m40 never started its transient. Newton failed on the operating point, and so did gmin and source stepping. ngspice's transient operating point then succeeded, but the d_cosim logic asked for a fresh operating point after each event pass, and the cycle repeated every 25 s or so until the run was stopped (more than 12 passes in a copy of the CI deck). At tt_1v80_25 and ff_1v98_105 the first Newton solve converges.

The nodes that stop Newton are those that only junction leakage defines while the macro is in power-down, which at -40 C is a few fA. The whole-macro decks now add `rshunt=1e12` to `.options klu`, which places 1 Tohm from every node to ground. The leakage that this adds is 1 pA per volt, under the devices' own leakage at the hot corner, and it moves the 24 pF filter by under 0.1 uV in a 1.6 us run. With it the operating point converges in the first Newton solve at ss_1v62_m40 (14 s for the whole deck), and the 64-stop run takes about 28 CPU-minutes, the same as at tt_1v80_25.
