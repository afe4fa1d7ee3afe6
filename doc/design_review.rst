Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had only the specification, the plan and the locked limits. Findings R1 to R17 came from that review and were folded into the plan. Findings R18 to R22 came from a second reading of the plan and the specification, and were checked against the circuits as built. The table gives the failing case, its severity, the fix, and the test or run that covers it. Where the covering part does not exist yet, the later run that will cover it is named and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The whole macro holds over a thousand devices, so long runs at about 16 us per device per step take 30 to 40 CPU-minutes per corner and CI misses 120 minutes on a 2-core machine.
     - serious
     - Logic power from Liberty with the run's activity, power from a locked window and one stop, replica loaded by the input devices of the samplers only (``ramtof_sampler_dummy``), startup run on the replica loop with the main ring as load and stopped at READY, KLU in the whole-macro decks. All of CI is meant to stay within 200 CPU-minutes.
     - CPU table in the README. All of CI still takes several hundred CPU-minutes, which is listed in ``signoff/pending``.
   * - R2
     - A fine bench with one core gives e = 0 when the bias is searched on that ring, and hides a main-to-replica mismatch.
     - serious
     - The fine bench holds two cores (main and replica, separate draws) and searches the replica's bias inside one ngspice run, fed through the filter cell.
     - ``fine`` bench, 10 samples at each corner.
   * - R3
     - The bias-line pole and a wide Kvco spread eat the phase margin.
     - serious
     - Kvco measured at each corner, C1/C2 for a 4:1 gain spread, margin computed with the bias-line pole and the PFD delay.
     - ``loop`` bench at each corner (``loop_stability``).
   * - R4
     - Starve devices sized with one mismatch coefficient leave 3e near 0.7% at ss.
     - serious
     - Separate NMOS and PMOS coefficients, starve areas from the formula, replica beside the main ring on the same rails.
     - ``fine`` bench prints e for every sample.
   * - R5
     - Flops with asynchronous clear and a large cell count push power-down current past 5 uA.
     - serious
     - Logic budget of 3 uA from the fast Liberty, analog off devices hvt or long.
     - ``pd`` bench at ff_1v98_105.
   * - R6
     - Selecting counter A for f = 8 to 15 captures it 20 ps before it changes.
     - serious
     - Quadrant select (A for 6 to 13, B for 14 and 15, B + 1 for 0 to 5; a split at 4, 12 and 0 left no margin at ss_1v62_m40) and counter outputs delayed by the Liberty clock-to-output in d_cosim.
     - ``macro`` bench prints ``capture_margin_ns``.
   * - R7
     - Releasing both counters from REF puts B equal to A at ss, so codes under f = 8 are 16 LSB high.
     - serious
     - A released from REF, B from A's flag retimed on CK8.
     - ``macro`` bench, first codes after the epoch, and the later logic bench sweeping the release phase.
   * - R8
     - A level handshake reloads the same code or deadlocks with ARM low.
     - serious
     - Toggle handshake, ARM = XNOR(toggle, copy).
     - ``macro`` bench (64 stops at 4-cycle spacing) and the later logic bench.
   * - R9
     - A long STOP or a STOP in the dead time gives a code that matches no edge.
     - serious
     - Arming latch transparent only while STOP is low, self-timed sampler pulse.
     - ``wake`` bench cases: a 20 ns STOP and a STOP inside the dead time.
   * - R10
     - Sampler kickback double-clocks a single-ended counter clock buffer.
     - serious
     - Differential pick-offs on every phase pair, CK0 and CK8 from the (PH0, PH8) pair.
     - ``macro`` bench stops at every coarse boundary.
   * - R11
     - READY after a fixed count comes before a cold loop has locked.
     - serious
     - READY needs the lock detector and the main ring's cycle count for 16 cycles. A cold start, seen as four REF cycles without a replica step, boosts the pump eightfold and lowers the zero resistor until the replica has stepped once in each of 16 REF cycles.
     - ``startup`` bench at each corner. The logic also requires the replica clock to advance once per REF cycle before it counts LOCK, because the lock detector's bias-tracked threshold reads "locked" while the bias is still off.
   * - R12
     - REF stopping before PD leaves DN set and drags VCTRL.
     - serious
     - REF-loss detector clocked by the replica drops RUN and TRACK within two REF periods.
     - Later logic bench (REF stops first). The macro runs do not exercise it.
   * - R13
     - Rings stopped at random phases and a PFD released before the bias settles put a large step on the filter.
     - serious
     - Rings held in reset, EN first, RUN 12 REF cycles later on one REF edge.
     - ``wake`` bench.
   * - R14
     - A fixed-delay injection pulse spreads 2.7 times over corners.
     - minor
     - Pulse generator delay starved from PB and NB.
     - ``fine`` and ``lockrange`` benches at each corner.
   * - R15
     - The injector is near threshold at ss_1v62_m40, so the 3% lock range is at risk.
     - minor
     - Lock range measured at every corner.
     - ``lockrange`` bench at each corner, which also checks the lock polarity (a project row of the sign-off configuration). It fails at ff_1v98_105 with REF 3% slow and is listed as pending.
   * - R16
     - The power budget left out the phase buffers and starve internal nodes.
     - minor
     - Pick-offs in place of buffers, budget recounted.
     - ``power`` bench at tt.
   * - R17
     - The MIM capacitance is 11.5% low at ff, so the allowed droop leakage is smaller.
     - minor
     - Droop stated as a frequency error at the largest Kvco, hold switch reverse-biased in power-down.
     - ``wake`` bench simulates the 1 ms hold at each corner.
   * - R18
     - The injector acts alike on both crossings, so the main ring has two lock phases 2 ns apart. After a cold start it may settle on the wrong one and every code is 8 LSB off while READY is high.
     - serious
     - The main ring has its own run signal (RUNM). It stays in reset until the replica has locked and is released on a REF rising edge, so it starts at the right frequency and a known phase.
     - ``macro`` and ``startup`` benches check that PH0 crosses PH8 upwards during the injection pulse (``lock_phase_ok``, a project row of the sign-off configuration). The startup bench checks the lock phase rather than a code, because the offset of the corner comes from another bench.
   * - R19
     - No bench measures the lock range. An unlocked ring at equal frequencies passes every conversion row.
     - serious
     - Lock range checked at every corner with the bias fixed and REF moved 3% each way, with the lock polarity checked too.
     - ``lockrange`` bench and its project row. Met at tt_1v80_25 and ss_1v62_m40 after the injection driver was strengthened; at ff_1v98_105 with REF 3% slow the ring locks on the wrong crossing, which stays open.
   * - R20
     - The logic sees only REF and CKR, so it cannot resolve a 0.2 ns phase error, and clock-tree skew would decide lock.
     - serious
     - A transistor-level lock detector beside the PFD compares the UP and DN pulse difference with a delay starved from PB and NB, and gives the logic a LOCK level.
     - ``ramtof_lockdet`` in every whole-macro run (``wake``, ``startup``, ``macro``).
   * - R21
     - Nothing drives CPOUT in power-down, so leakage takes it to a rail and the hold switch loses its reverse bias.
     - serious
     - A low-leakage keeper holds CPOUT near mid-supply while TRACK is low.
     - ``wake`` bench simulates the 1 ms hold on transistors and releases PD from the voltage that remains.
   * - R22
     - The capture margin of 1 ns is not checked with routed clock trees, and the stop domain is unconstrained.
     - serious
     - Routed CK0, CK8, SCKL and counter-data delays go into the macro run, and the capture and ARM paths get minimum and maximum delay constraints.
     - Not built yet: needs the OpenROAD flow. The macro bench uses the Liberty clock-to-output alone until then.
