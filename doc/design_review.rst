Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had only the specification, the plan and the locked limits. Findings R1 to R17 came from that review and were folded into the plan. Findings R18 to R22 came from a second reading of the plan and the specification, and were checked against the circuits as built. Findings R23 to R32 came from reading the first build and rerunning four of its benches at one corner each, and each names the failing case seen in a run. The table gives the failing case, its severity, the fix, and the test or run that covers it. Where the covering part does not exist yet, the later run that will cover it is named and the item stands in ``signoff/pending``.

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
     - ``pd`` bench at ff_1v98_105, with the routed cells' leakage in the power-down state of a gate-level run (``flow/routed.json``).
   * - R6
     - Selecting counter A for f = 8 to 15 captures it 20 ps before it changes.
     - serious
     - Quadrant select, with the counts captured at the end of the stop pulse: A for 2 to 9, B for 10 to 15, B + 1 for 0 and 1 (R22). Counter clocks delayed in d_cosim by the routed tree, count-to-capture path and setup.
     - ``macro`` bench prints ``capture_margin_ns``.
   * - R7
     - Releasing both counters from REF puts B equal to A at ss, so codes under f = 8 are 16 LSB high.
     - serious
     - A released from REF, B from A's flag retimed on CK8.
     - ``macro`` bench, first codes after the epoch, and the ``logic`` bench, which sweeps REF to CK0 over a whole cycle (case release_sweep).
   * - R8
     - A level handshake reloads the same code or deadlocks with ARM low.
     - serious
     - Toggle handshake, ARM = XNOR(toggle, copy).
     - ``macro`` bench (64 stops at 4-cycle spacing) and the ``logic`` bench (cases dead_time, runt, pd_pending).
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
     - ``logic`` bench, cases ref_lost_acquire and ref_lost_convert, REF held low and high. The macro runs do not exercise it.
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
     - ``macro`` and ``startup`` benches check that PH0 crosses PH8 upwards during the injection pulse (``lock_phase_ok``, a project row of the sign-off configuration). The startup and wake benches also convert the stops after READY and fail a code more than 4 LSB from its interval, halfway to the 8 LSB of a wrong lock.
   * - R19
     - No bench measures the lock range. An unlocked ring at equal frequencies passes every conversion row.
     - serious
     - Lock range checked at every corner with the bias fixed and REF moved 3% each way, with the lock polarity checked too.
     - ``lockrange`` bench and its project row, met at all three corners. Mismatch and the crossed corners are not covered yet and are listed in ``signoff/pending``.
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
     - Routed CK0, CK8, SCKL and counter-data delays go into the macro run, and the capture and ARM paths get minimum and maximum delay constraints. The routed run showed the capture 0.45 ns short at ss_n40C_1v60 and ARM falling 2.2 ns after SCKL, so the counts are now captured at the end of the stop pulse, whose width follows a flop's clock-to-output over the corners, with the select at 2 and 10, and the stop receiver holds itself disarmed until ARM has fallen (doc/notes/logic-timing-closure.md).
     - ``flow`` bench: the SDC bounds the counter-to-capture paths at each corner with the 0.4 ns margin on both sides and ARM's fall to one REF cycle, and they count in ``logic_setup`` and ``logic_hold``. ``model`` bench (``capture_margin``), ``logic`` bench (case capture_margin) and the d_cosim wrapper of every whole-macro run take the routed clock trees, count-to-capture paths and setup from ``flow/routed.json``, which the ``flow`` bench holds to its own run (``routed_figures``). The ``wake`` bench's dead-time pair, 2.5 ns apart, covers the receiver's hold.
   * - R23
     - The injection pulse, not the ring mismatch, sets PH0's skew. With mismatch at ss_1v62_m40 the minimum-size pulse generator spreads the pulse from 173 to 270 ps and skew_0 to -79 ps, so two of ten samples pass 0.3 LSB.
     - serious
     - The pulse generator is sized for matching, the pulse kept as short as a 3% lock range allows, and the starve devices sized for a 3 sigma e of at most 0.5% from a sensitivity table by device group.
     - ``fine`` bench, 10 samples at each corner, prints ``pulse_ps``, ``skew_0_ps`` and ``e_pct`` for every sample (``fine_dnl``).
   * - R24
     - The fine bench measured rings whose bias lines were still settling. One sample's PH0 wandered by 60 ps in the window and still printed a passing DNL, and the replica search stopped up to 7.5 ps off 4 ns.
     - serious
     - Measure after the bias has settled, give no figure for a sample whose PH0 drifts by more than 1 ps, search the replica to 1 ps, and drive the offset samplers through 50 ohm.
     - ``fine`` bench and the unit tests of its phase measurement (a drifting phase set fails).
   * - R25
     - The two lock polarities hold different ranges. At ff_1v98_105 with REF 3% slow the ring slipped out of the wanted lock and was caught in the other one, 2 ns away.
     - serious
     - Lock range measured by stepping REF both ways to the first slip, in the wanted polarity, with VCTRL through the filter cell.
     - ``lockrange`` bench at each corner (``lock_range``, a project row).
   * - R26
     - The logic released the main ring, so its cell delays set the first injection phase. At ss_1v62_m40 the first PH0 landed 0.45 ns from the wrong lock point, which the 1 ps d_cosim outputs hid. READY also reached counter A's release 0.14 ns after CK0 at ff_1v98_105.
     - serious
     - The main ring's release is timed from REF next to the core, or the polarity is checked before READY. Logic outputs in d_cosim carry their corner's Liberty delay. With those delays the same hazard held the replica loop half a cycle off at ss_1v62_m40, so the replica and the PFD are now released from REF inside the loop as well.
     - ``startup`` and ``macro`` benches (``lock_phase``), and a wrong-polarity start in the startup bench.
   * - R27
     - The pump's up and down currents differed by 24% at ff_1v98_105, so a static phase error of 0.3 ns kept LOCK low and a cold start never gave READY.
     - serious
     - Pump halves matched within 5% at the locked VCTRL at every corner, and lock judged on the replica's frequency.
     - ``loop`` bench prints the pump mismatch; ``startup`` and ``wake`` print the replica period after READY.
   * - R28
     - The boost fingers had three PMOS in series, so a cold start at ss_1v62_m40 stalled near 0.73 V, and FAST followed the replica's frequency, so a part-charged filter started at the slow rate.
     - serious
     - A boost path with headroom at 1.62 V and -40 C, and FAST raised on a count of missed replica steps. Under FAST a kick current also charges the filter while VCTRL is below the replica's start, and the PFD's latches are NAND gates, whose reset ends 0.79 ns after REF at ss_1v62_m40 instead of 1.06 ns.
     - ``startup`` bench at each corner, and a run from a part-charged filter recorded in the notes.
   * - R29
     - The boosted gear was never composed. Its margin came to about 28 degrees at tt_1v80_25 and 23 at ff_1v98_105, and FAST could fall on the edge that released the main ring.
     - serious
     - The loop bench composes both gears at every corner, and the main ring waits for the end of the boost. The bias lines were doubled and the boost shunt's PMOS is an lvt device, which lifted the boosted gear to 39, 47 and 34 degrees (still listed). The boost ends only once LOCK has held after its step run, or 96 REF cycles after it, so the slow gear starts inside the lock window.
     - ``loop`` bench (``loop_stability`` takes the worse gear).
   * - R30
     - REF loss was watched only after the main ring ran. REF stopping during acquisition left DN set and drained the filter.
     - serious
     - REF loss watched from RUN on.
     - ``wake`` bench case with REF stopped during acquisition.
   * - R31
     - Active power left out the logic's clock nets, which OpenSTA does not count when a port drives them.
     - serious
     - Logic power is taken from OpenSTA on the routed netlist with its clock tree and extracted parasitics (``flow/routed.json``), and the REF-domain logic that serves only wake and acquisition is clock-gated after READY.
     - ``power`` bench at tt_1v80_25 (``active_power``).
   * - R32
     - One CI run took 65 minutes on 8 cores, with extraction, faults and the model still to come.
     - serious
     - The macro sweep starts from READY and the run ends when the last stop has converted, and every bench stops once its figure is known.
     - CPU table in the README, measured on a clean clone.
   * - R33
     - The pump switched each source at its drain. The switched nodes swung by up to 0.8 V and kicked the source gates, so an UP pulse carried about twice the charge of a DN pulse of the same width, and the replica loop settled 0.2 to 0.34 ns off REF in both gears, outside the lock window. A cold start at ff_1v98_105 never ended its boost on LOCK.
     - serious
     - Current steering into a node held at VCTRL by a unity-gain amplifier, with make-before-break dummy switches; the boost follows the same timing under FAST.
     - ``startup`` bench at each corner; the replica-loop runs in the notes.
   * - R34
     - Ring stage sized for 5 fF of wiring per phase; the drawn phases carry 9 fF, so active power reached 3.3 mW and the ring missed 4 ns at ss_1v62_m40.
     - serious
     - Stage, bias, pulse generator and pick-off resized; extracted wire estimates in the schematic.
     - ``power_drawn`` and ``tuning`` rows of the drawn core.
   * - R35
     - At ss_1v62_m40 the drawn pick-off's X and Y, coupled by 7.4 fF, did not swing, so the macro did not lock.
     - serious
     - TAIL drawn between X and Y, latch loads L=0.25, coupling in the schematic.
     - ``lock_drawn`` and ``pickoff_swing`` rows.
