# Detector reset pulse too long

The first detector took UP and DN from the complementary latch node, so the reset travelled through the master latch, the set gate and the complementary node before UP fell. The overlap pulse with both inputs in phase was 820 ps at tt_1v80_25 and 1.36 ns at ss_1v62_m40, a third of the REF period (scratch detector run with the real pump as load).

UP and DN are now buffered from the latch output itself, so a reset reaches them through one NOR gate and two inverters. The overlap is 190 ps at tt_1v80_25, 270 ps at ss_1v62_m40 and 160 ps at ff_1v98_105, still long enough for the pump switches to turn fully on.
