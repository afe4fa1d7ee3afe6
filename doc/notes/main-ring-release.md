# Main ring released late through the logic

The logic raised RUNM, and the main ring started on it. Through real cells (input buffer, flop, decode gate, output buffer and wire) RUNM reached the ring about 1.5 ns after REF at ss_1v62_m40, where the first PH0 edge then landed 0.45 ns before the point that locks the ring in the wrong polarity (see `injection-lock-polarity.md`). The d_cosim logic answered 1 ps after its input edge, so the whole-macro benches could not show this.

The ring is now started by `ramtof_release`, a small cell beside the core. RUNM from the logic only arms it. A kit flop (dfrtn_1 clocked by an inverted REF) releases the ring on the first REF rising edge after ARM, and ARM falling clears it at once. REF to the ring's RUN is then the flop's own clock-to-output and two inverters, whatever the route from the logic. The logic's RUNM, which the flop samples 4 ns after the REF edge that launched it, has more than 2 ns of setup at every corner.

Every logic output in the whole-macro benches now changes a dfrtp_1 clock-to-output plus a nor2_1 delay from the corner's Liberty, plus 50 ps of wire, after its clock (563 ps at tt_1v80_25, 1077 ps at ss_1v62_m40, 395 ps at ff_1v98_105), on top of the kit output buffer. The delay is set on the d_cosim event model. A Verilog transport delay on the outputs ran the logic ahead of the analog time, and the first run with it (startup bench at ff_1v98_105) stopped with "time reversal in Icarus Shim VPI" errors once ARM began to toggle.

The startup bench arms the release cell 0.5, 2.0 and 3.5 ns after a REF edge on a locked loop and checks the polarity of each lock (late_arm_lock_phase_ok).

## Counter A release

READY went straight from the REF domain to counter A's release flop on CK0, and reached it 0.14 ns after CK0 at ff_1v98_105. READY is now retimed on REF falling, which lies about 2 ns from every CK0 edge, and counter A counts from the CK0 edge that samples the retimed flag. Counter B takes A's flag half a cycle later on CK8. Both counters start on the same edges as before, so the epoch stays on the REF edge on which READY rises.
