# Lock detector trip stage at ss

The lock detector precharges its integrator node to VDD after each REF falling edge, discharges it with one ring NMOS starve current while exactly one of UP and DN is high, and samples the result on the next REF falling edge. The threshold must lie between 0.12 and 0.28 ns at every corner.

The trip stage was a CMOS inverter with an hvt PMOS. Its trip point sits near mid-supply, where at ss_1v62_m40 both devices are close to threshold, so the inverter hardly moved once the node stopped just past it. With the real PFD and bias cells (VCTRL 0.79, 0.90 and 0.78 V at tt, ss and ff), errors of 0.3 ns and 0.5 ns both gave LOCK = 1 at ss_1v62_m40, and 0.3 ns also did at tt_1v80_25.

The inverter was replaced by a current comparator. An NMOS (1.3/0.5) whose gate is the integrator node works against a PMOS on PB (8/0.6, a fifth of a ring starve), so it trips where the NMOS carries a fixed fraction of the ring current. That trip point is about 0.85 to 0.95 V at all three corners, and the input NMOS keeps the ring's own overdrive there. A series NMOS on RUN removes the comparator current while the loop is stopped, and an hvt PMOS on RUN holds the comparator output high. The comparator draws 15 to 18 uA while RUN is high and the loop is locked.

At ss_1v62_m40 the PFD delay is 0.88 ns, so the node settles only about 0.7 ns before the sample. The PMOS load is sized for that interval. A smaller load (2/0.6) raised the ss threshold past 0.28 ns.

Thresholds with the real PFD, driven through 50 ohm with 100 ps edges, and the real bias cell loaded with 3 pF per line:

| Corner | Positive error | Negative error |
|---|---|---|
| tt_1v80_25 | 0.18 to 0.20 ns | 0.18 to 0.20 ns |
| ss_1v62_m40 | 0.24 to 0.26 ns | 0.22 to 0.24 ns |
| ff_1v98_105 | 0.14 to 0.16 ns | 0.14 to 0.16 ns |

Errors of 0 and 0.1 ns give LOCK = 1, and errors of 0.3 and 0.5 ns give LOCK = 0, for both signs at every corner. LOCK returns to 1 on the first sample of a zero error after a 0.5 ns error. With RUN low and REF stopped, the cell draws under 2 nA.
