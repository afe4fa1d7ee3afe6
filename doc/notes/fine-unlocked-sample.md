# Mismatch samples whose main ring does not lock

In the fine bench with mismatch (`signoff sim signoff/ramtof.toml fine --corner tt_1v80_25`, seeds 1 to 10), sample 5 printed no DNL because a phase crossing was missing in the measuring window. Its main ring ran at a period of about 3.91 ns against REF's 4.00 ns and slipped every few cycles, so it never locked, while the replica had been searched to 4.00 ns. The same sample fails the same way at ff_1v98_105. The main-to-replica mismatch is therefore about 2% in that draw, against the 0.5% (three sigma) that the plan budgets from the area law.

The budget assumed 3.36 mV um for nfet_01v8. The sampler work measured about 2.4 times that for a minimum nfet_01v8 in this kit's mismatch model, and the NMOS starve devices are 10 um2 at about 0.33 V of overdrive, half the area that the plan asks for. Both push e up. The fix is larger starve devices (NMOS first), which costs bias-line capacitance and so loop bandwidth, and it stays open. Other samples miss the 0.3 LSB limit at ss_1v62_m40 (0.31 and 0.36 LSB).

After the filter gained the devices of the cold-start gear shift, every mismatch sample draws different values, because the draws follow the order of the devices in the netlist. In the CI run that followed, sample 5 locked and reached 0.06 LSB at every corner, while sample 7 at ff_1v98_105 did not lock, and sample 2 at ss_1v62_m40 reached 0.34 LSB. e spans -1.75% to 1.43% over the 30 runs.
