# Conversion logic through the stock flow

The first routed run of `ramtof_ctrl` (flow bench, sky130hd, slow corner ss_n40C_1v60 with maximum RC, 5% derate) missed setup by 1.23 ns. Its SDC gave the counter-capture and ARM paths the bounds that the coarse select and the stop receiver need, and those paths failed with the rest. The causes and their fixes are listed below in the order in which they were found.

## Causes

| Path at ss_n40C_1v60 | Slack | Cause |
|---|---|---|
| stop_toggle to ARM | -1.23 ns | ARM fell 2.23 ns after SCKL against 1 ns: the SCKL tree, a flop, an XNOR, an AND and an output buffer. No placement brings this under about 1.5 ns at the slow corner. |
| Gray increments of counters A and B | -0.79 / -0.86 ns | The next Gray count was found through a nine-deep XOR chain to binary, an increment and the conversion back. |
| Counter to capture flop | -0.45 ns | With the tree, the clock-to-output and the capture flop's setup, a count reached its capture flop 1.33 ns after its clock port, against the 0.87 ns that the select rule left with 0.4 ns of margin. |
| State to RUNM and FAST | -1.06 / -0.80 ns | Both were decoded from the state after the gated REF tree, which adds about 1 ns of insertion delay. |
| replica_seen (REF falling) to the state register | -0.81 ns | A half-cycle path through the acquisition logic. |
| CODE clock gate | -0.40 ns | The gate's enable came from the state decode behind the gated tree. |
| Counter B's release | -0.17 ns | A half-cycle path from A's flag to all nine bits of B. |

## Fixes

- The stop receiver now holds itself disarmed from its pulse until ARM has fallen (a set-reset latch of eight devices beside the arming latch in `ramtof_stop_rx`). A STOP that falls and rises again while ARM is still high is then ignored, so ARM only has to fall before the REF domain can raise it again. A transient of the receiver alone at ss_1v62_m40 with ARM held high for 3 ns after a first stop fired on a second stop 2 ns later before the change, and not after it. The wake bench's dead-time pair is now a 1 ns stop followed by another 2.5 ns later, which finds ARM still high at ss_1v62_m40.
- Each counter keeps the parity of its count in a flop of its own, so the next Gray code flips bit 0 or the bit above the lowest one, with no conversion to binary.
- The counts are captured at the end of the stop pulse instead of its start. The pulse's width (0.68 ns at ff_1v98_105, 0.92 ns at tt_1v80_25 and 1.60 ns at ss_1v62_m40, model bench window of the CI run on commit 4a1fdc0) follows a flop's clock-to-output over the corners, so the capture moves with the count. The select rule moved with it to A for fine codes 2 to 9, B for 10 to 15 and B + 1 for 0 and 1, which keeps each counter between 0.5 and 2.5 ns after its ring edge. The SDC holds the capture paths to bounds of each corner.
- The states are a thermometer code, so EN, RUN and RUNM are flop outputs. FAST and READY are registered, READY on the ungated REF. The replica's step is registered on REF rising.
- Counter B takes its first count from A's flag into bit 0 and its parity only, and is cleared by its own flag.
- The flow builds its trees from clkbuf_2 and clkbuf_4 cells without dummy loads, leaves the ports unbuffered, keeps or3_1, or4_1 and the weak a2111oi cells out of the mapping, and repairs setup with 0.2 ns of margin. Each of the OR cells took 1.0 to 1.5 ns at the slow corner, and the repair after routing did not size them up.

## Attempts at setup

| Run (flow bench, routed netlist) | Slow setup | What changed |
|---|---|---|
| First run | -1.232 ns | |
| 1 | -0.466 ns | Receiver hold, parity counters, capture at the pulse end, registered outputs |
| 2 | -0.060 ns | Select at 2 and 10, READY retimed on the ungated REF, buffering allowed in the repair |
| 3 | -0.034 ns | Repair with 0.2 ns of setup margin |
| 4 | -0.244 ns | Registered acquisition enable (withdrawn) |
| 5 | 0 ns, met | Trees of clkbuf_2 and clkbuf_4, unbuffered ports, no weak OR cells |
| 6 | -0.024 ns | The cycle toggles held after READY, which moved the placement; the half-cycle path from A's flag to B's parity lost 0.37 ns to CK0 and CK8 latency ranges that the timer cannot tie together |
| 7 | 0 ns, met | With one corner loaded, CK0 and CK8 take that corner's own REF-to-CK0 time with 50 ps either way (widened to 100 ps afterwards, which covers the 71 ps spread of PH0's pull by the injection pulse over mismatch at ss_1v62_m40; the flow bench then gave the same slacks, 0 ns setup and 0.167 ns hold) |

The worst setup path of the last run is the CODE clock gate's latch, which borrows part of its transparent phase, so its slack is 0 by definition and the gate's own check passes. Hold is met with 0.17 ns. The counter capture keeps its 0.4 ns with 0.28 and 0.20 ns to spare at the slow corner and 0.32 and 0.68 ns at the fast one, and ARM falls with 1.5 ns to spare against one REF cycle. The routed logic has 601 cells with 112 flops, against the plan's 200 cells and 60 flops, and leaks 4.30 uA at ff_100C_1v95 in its power-down state, so pd_current keeps its 10% margin. Its power at tt_025C_1v80 with the clock trees is 0.85 mW.

## Power

Counting the clock trees brought the logic's power from 0.68 mW (synthesised netlist with one estimated buffer a clock) to 1.27 mW on the flow's first routed run, of which the clock network took 0.73 mW, and the macro to 2.91 mW against 2.5 mW. The trees of clkbuf_16 gave way to clkbuf_2 and clkbuf_4 (0.88 mW). Holding the main ring's and the replica's cycle toggles once READY has risen stops five flops that toggled at 250 MHz in conversion and read nothing (0.85 mW). Each figure is from OpenSTA on the routed netlist of that run with its parasitics, activity from a gate-level run of the conversion workload.
