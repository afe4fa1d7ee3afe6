# Routed logic in power-down, in power and at the capture

The whole-macro benches now take the logic's delays, power and leakage from `flow/routed.json`, which `benches/routed.py` makes from a routed run of the stock flow. The figures below come from the flow's first routed run, whose SDC is not final, with the analog parts on the schematic. OpenSTA reads the routed netlist and its SPEF at each Liberty corner, with every clock at 4 ns and propagated, so that the paths from the counters to the stop pulse's capture flops are timed. The power-down state of every cell comes from an Icarus run of the routed netlist with PD high and REF stopped, and each cell's leakage is the Liberty's leakage group for that state. A cell with an unknown input takes its worst value over that input.

| Figure | Corner | Before (Liberty delays, synthesised netlist) | Routed |
|---|---|---|---|
| pd_current | ff_1v98_105 | 4.67 uA, logic 4.61 uA | 7.11 uA, logic 7.05 uA |
| active_power | tt_1v80_25 | 2.31 mW, logic 0.68 mW | 3.49 mW, logic 1.85 mW |
| capture_margin (model) | ss_1v62_m40 | 0.481 ns | -0.154 ns |
| precision (model) | ss_1v62_m40 | 72.4 ps | 1048.5 ps |
| conversion_error (macro) | tt_1v80_25 | 0.719 LSB | 0.719 LSB |
| capture margin, 64 stops (macro) | tt_1v80_25 | 1.04 ns | 0.81 ns |

## Capture margin

At ss_1v62_m40 a count reaches its capture flop 0.97 ns after the count flop's clock (0.71 ns clock-to-output of a dfxtp_4 and a buf_6 that the flow placed on the net), and the capture flop needs 0.36 ns of setup. The CK0, CK8 and SCKL trees are 0.47 to 0.48 ns and cancel. The Liberty clock-to-output alone had been 0.68 ns, so the margin falls by 0.64 ns. Without the flow's buffer it would still be only about 0.1 ns, so the select boundaries of the coarse rule have to move later, or the count flops must drive their capture flops directly.

## Power-down leakage

Leakage of the routed cells at ff_100C_1v95 in the power-down state, as current at the Liberty's 1.95 V:

| Origin of the cells | Cells | Leakage |
|---|---|---|
| Synthesised gates | 471 | 2.73 uA |
| Flops and latches | 107 | 1.79 uA |
| Placement buffers (`place*`) | 130 | 1.10 uA |
| Clock trees (31 clkbuf_16 among them) | 40 | 0.60 uA |
| Timing rebuffers (`rebuffer*`) | 54 | 0.44 uA |
| Port buffers (`input*`, `output*`) | 39 | 0.35 uA |
| Clones and splits | 3 | 0.06 uA |

By cell type, 151 buf_4 take 1.19 uA, the 52 dfrtp_1 0.96 uA, the 41 dfxtp_1 0.63 uA and the 31 clkbuf_16 0.58 uA. 489 of the 845 cells have an unknown input. The sampler latches hold the last conversion, and the count, capture and CODE flops have no clear, so everything they feed is taken at its worst.

Each gate is charged below to the registers that its output reaches through gates (shared equally), and each register to its own flops:

| Register group | Flops | Leakage with its gates |
|---|---|---|
| CODE (decode of SQ, captured_a and captured_b, coarse select) | 13 | 2.31 uA |
| count_a, count_b (Gray increment) | 18 | 1.40 uA |
| boost_wait, step_run, misses, window, boost_lock, boost, acquired (the boost) | 23 | 1.01 uA |
| cycles, state | 8 | 0.46 uA |
| captured_a, captured_b | 18 | 0.36 uA |
| Every other register, the clock-gate latches and the output ports | 27 | 1.52 uA |

The 56 flops with an asynchronous clear are those of the wake, the acquisition, the boost, the stop toggle and the handshake. A dfrtp_1 leaks 35 to 38 nW in its cleared state against 27 to 32 nW for a dfxtp_1, so a synchronous clear saves only a few nW a flop once its gate is counted.

## Cuts

The limit leaves 10% margin at 4.5 uA, so the logic must come under 4.45 uA, 2.6 uA less than now (7.05 uA). Known states alone cannot reach it. With the samplers' outputs held low and every flop without a clear forced to zero in the Icarus run, the routed logic still leaks 6.04 uA. The flow's buffering has to go first.

| Cut | Where | Saving |
|---|---|---|
| No port buffers, placement and timing repair against a final SDC with the stop domain and the ring clocks declared asynchronous, and a clock tree of clkbuf_4 and clkbuf_8 | flow | about 2.4 uA |
| Hold SQ low in power-down with an AND gate on RUN at each decode input | RTL | 0.35 uA |
| Count the boost's exit wait in `cycles`, which ACQUIRE holds at zero while the boost runs, in units of the 16-cycle window, and drop `boost_wait` | RTL | 0.25 uA |
| Drop `cycles[4]` (no state counts past 15) and `boost_lock[2]` (it counts to 3) | RTL | 0.06 uA |
| Clear captured_a and captured_b with `down` | RTL | 0.18 uA |

The flow's share and the first three RTL cuts would bring the logic to about 4.0 uA and the macro to about 4.05 uA. The savings come from this run's per-register shares and from Icarus runs with forced states, not from a new routed run, and they overlap in part, because some of the flow's buffers sit in the decode.

## Switched supply

If the cuts do not reach it, the logic can sit on a switched supply that a header cuts in power-down. The hd library has no header cell, so the header would be a drawn pfet_01v8_hvt array (about 0.27 nA per um of width off at ff_1v98_105), sized for the logic's peak current with a drop of a few tens of mV. Its gate comes from PD through an always-on buffer. Every logic output that an analog block reads (EN, RUN, RUNM, TRACK, FAST, ARM) and READY, VALID and CODE would need an isolation cell on the always-on supply (lpflow_inputiso or lpflow_isobufsrc) that holds it low while the supply is off. The asynchronous clears must still hold while the supply ramps after PD falls, and the ramp must end before the first REF edge that the wake synchroniser takes, within the 500 ns wake. The flow would need a second power domain and the isolation cells placed on the always-on rail.
