# Main ring locks inverted at ff_1v98_105 with REF 3% slow

The lock-range bench passes at ff_1v98_105 (`signoff sim signoff/ramtof.toml lockrange --corner ff_1v98_105`, lock_drift_ps_minus3 = 1.65), but the ring that it measures is locked with PH8 at t_inj. With REF moved by -3%, PH0 rose 334 and 122 ps after the first two REF edges and then slipped by 100 to 150 ps a cycle. It came to rest 2096 ps after REF, half a period away from the 122 ps of the +3% run. The bench checks only the spread of the PH0 delay, so it cannot see this. At tt_1v80_25 and ss_1v62_m40 the -3% runs lock with PH0 at 43 and 119 ps.

A scratch run with settled bias lines (replica running from the start, main ring released 0.3 ns after a REF edge 60 ns later, VCTRL at 0.8003 V) gave the same result, with PH0 at 2116 ps after REF. With the PB branch of ramtof_bias doubled, the ring did not lock at all in either run. The stable lock point in each polarity lies near 100 ps after the pulse, and it attracts only a ring that arrives from the late side. The ring starts from reset with PH0 just after the REF edge, on the early side, so it slips half a cycle before it is caught.

This is not fixed yet. The injection at ff_1v98_105 needs more strength on the slowing side, or the first PH0 edge after RUN must come later than the lock point. The lock-range bench should also check that the PH0 delay lies near t_inj and not half a period away.
