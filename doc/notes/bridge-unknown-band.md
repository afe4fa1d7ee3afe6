# Slow clock edges counted twice by the logic

The whole-macro run dropped out of lock detection about 35 ns after the main ring was released, at tt_1v80_25. The logic's REF-loss detector had counted two replica clock edges in one REF half-period although the replica ran at about 4 ns. The input bridges to d_cosim had thresholds at 0.49 and 0.51 of VDD, so a slow CKR edge passed through the unknown state, and Verilog takes both 0 to X and X to 1 as a rising edge.

A single threshold at half the supply removed the double edges, but at ss_1v62_m40 the mixed-mode operating point then failed with "Too many analog/event-driven solution alternations", because the unreset logic drove its unknown outputs at half the supply and nodes near the threshold flipped back and forth. The input bridges now keep a narrow unknown band (0.45 to 0.55 of VDD) and the d_cosim wrapper holds each input's last known level while it is unknown, so every edge reaches the logic once. Unknown outputs are driven low, which is the macro's power-down state.

The same ss_1v62_m40 run still failed after that change, because with KLU the whole-macro operating point found no solution (gmin and source stepping both failed) and the mixed-mode iteration gave up. The deck without KLU solved its operating point directly, but it then ran at about half the speed, so a 1.6 us macro run took close to two hours and did not fit CI. The whole-macro decks therefore keep KLU, and the macro bench at ss_1v62_m40 stays unmeasured and listed until its operating point is made to converge.
