# Fine bench measured before the bias lines settled

The fine bench measured every run from 32 to 48 ns after the rings start. A 200 ns scratch run at ss_1v62_m40 with VCTRL held at 0.9221 V (schematic, no mismatch, both rings, filter and samplers as in the bench) shows why that window is too early:

| Time after start | Replica period, REF low | PH0 after REF, injected |
|---|---|---|
| 10 ns | 3964.7 ps | |
| 30 ns | 3995.0 ps | 219.3 ps (25 ns) |
| 40 ns | 4002.0 ps | 222.3 ps (41 ns) |
| 50 ns | 4006.5 ps | 222.6 ps (49 ns) |
| 60 ns | 4007.4 ps | 222.7 ps (57 ns) |
| 70 to 190 ns | 4007.2 to 4008.3 ps | 222.8 to 223.4 ps |

The replica period still moves by about 5 ps between 40 and 60 ns, and after that it wanders by about 1 ps with the slow mode of the filter. The three-step search left the replica 1 to 7.5 ps off 4 ns, and one mismatch sample drifted by 14.9 ps while the bench printed a passing DNL.

The bench now works as follows:

- Every search run lasts 68 ns and takes the replica and main periods over two cycles after about 54 ns.
- The search steps on frequency with a secant until the replica is within 1 ps of 4 ns, at most six steps after the two starting points. A sample that does not converge gives no figure.
- The injected run lasts 96 ns and is measured over its last four REF cycles. A sample whose PH delay moves by more than 1 ps over those cycles fails, and the bench prints no dnl_lsb for it.
- The 16 offset samplers are driven through 50 ohm from two ramp sources.
- Every sample prints search_steps, e_pct, pulse_ps, supply_ma and skew_0_ps, before the drift check.

With no mismatch at ss_1v62_m40 the search takes two steps and ends 0.8 ps from 4 ns, and the injected run drifts 0.97 ps over four cycles ending at 72 ns (`signoff sim signoff/ramtof.toml fine --corner ss_1v62_m40 --samples 0`, schematic). With the resized pulse generator the lock there closes by only about 20% a cycle, and a run ending at 80 ns drifted 4.4 ps, so the injected run was lengthened to 96 ns. A sample then takes about 4 CPU-minutes at every corner (230 s at ss_1v62_m40 and 249 s at ff_1v98_105 with no mismatch), about twice the earlier bench.

At ff_1v98_105 the replica measured in the injected run (77 to 93 ns) was 2.2 ps longer than at the end of the search (54 to 62 ns), so the bias lines still move by about 0.05% after 60 ns there. e is not affected, because the main and replica periods are always taken in the same window.

The same slow movement failed one of five mismatch samples at tt_1v80_25, whose replica moved by 0.1% (4.2 ps) between the two windows, and two of five at ff_1v98_105, whose PH0 still moved by 1.06 and 1.35 ps over the last four cycles. VCTRL is set through the hold switch and the 24 pF integrating capacitor of the filter, so after the ring start kicks it, it returns only over some hundreds of nanoseconds. Taking the search in the same window as the injected run would remove the first failure for about 30% more CPU.
