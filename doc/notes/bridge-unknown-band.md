# Slow clock edges counted twice by the logic

The whole-macro run dropped out of lock detection about 35 ns after the main ring was released, at tt_1v80_25. The logic's REF-loss detector had counted two replica clock edges in one REF half-period although the replica ran at about 4 ns. The input bridges to d_cosim had thresholds at 0.49 and 0.51 of VDD, so a slow CKR edge passed through the unknown state, and Verilog takes both 0 to X and X to 1 as a rising edge.

The bridges now use one threshold at half the supply, so every edge reaches the logic once.
