# Coarse count captured early at ss

The first full macro run at ss_1v62_m40 (`signoff sim signoff/ramtof.toml macro --corner ss_1v62_m40`, after the operating-point fix) converted all 64 stops, but two codes were 16 LSB low. Both had fine code 12 (true intervals 1610.7 and 3674.7 LSB), and the capture margin was 3 ps. At the time, counter B was taken for fine codes 12 to 15, so a stop 1.0 ns after CK8 used B. At ss the counter changes 0.67 ns (Liberty clock-to-output) after a CK8 edge that itself comes from the pick-off and the kit buffer, while the stop reaches SCKL through the stop receiver in about the same time. B was captured before it had counted.

The margins of the same split were 0.45 ns at tt_1v80_25 and 0.72 ns at ff_1v98_105, so the counter settles later than the capture by about 1 ns at ss, 0.55 ns at tt and 0.28 ns at ff, measured from the ring edge. The split was moved two codes later, so that each counter is used between 1.5 and 3.5 ns after its clock: counter A for fine codes 6 to 13, counter B for 14 and 15, and B plus one for 0 to 5. By that arithmetic the smallest margin is now about 0.5 ns at ss and 0.8 ns at ff. The CI run that followed (`bash .ci/run` on a clean clone) printed 0.95 ns at tt_1v80_25, 0.48 ns at ss_1v62_m40 and 0.88 ns at ff_1v98_105, with all 64 stops within 0.25 LSB of the true interval at each corner. The routed clock trees are not in this figure yet (listed as routed_capture_delays).
