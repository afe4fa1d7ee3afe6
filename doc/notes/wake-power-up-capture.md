# Power-up SCKL edge counted as a bad stop

The first wake runs with the final cells (`signoff sim signoff/ramtof.toml wake`, tt_1v80_25 and ff_1v98_105) reported one bad-input error each. The logic had logged an SCKL edge at 0.3 ns, from the stop receiver's power-up state, while PD was still high and held the logic in reset. No code came from it. The bench compared every SCKL edge with a STOP edge, including those in power-down.

The bench now judges only the captures after PD release, because the specification asks only that a stop in power-down is not converted. Evaluated again on the same runs' event logs, the bad-input count is 0 at all three corners, and a unit test keeps a capture after release without a STOP edge counted as an error.
