# Routed logic in power-down, in power and at the capture

The whole-macro benches now take the logic's delays, power and leakage from `flow/routed.json`, which `benches/routed.py` makes from a routed run of the stock flow. The figures in the first table and the breakdowns below come from the flow bench's first routed run (the RTL and flow settings before doc/notes/logic-timing-closure.md), with the analog parts on the schematic. OpenSTA reads the routed netlist and its SPEF at each Liberty corner, with every clock at 4 ns and propagated, so that the paths from the counters to the stop pulse's capture flops are timed. The power-down state of every cell comes from an Icarus run of the routed netlist with PD high and REF stopped, and each cell's leakage is the Liberty's leakage group for that state. A cell with an unknown input takes its worst value over that input.

| Figure | Corner | Before (Liberty delays, synthesised netlist) | Routed |
|---|---|---|---|
| pd_current | ff_1v98_105 | 4.67 uA, logic 4.61 uA | 4.97 uA, logic 4.92 uA |
| active_power | tt_1v80_25 | 2.31 mW, logic 0.68 mW | 2.91 mW, logic 1.27 mW |
| capture_margin (model) | ss_1v62_m40 | 0.481 ns | -0.091 ns |
| precision (model) | ss_1v62_m40 | 72.4 ps | 814.5 ps |
| conversion_error (macro) | tt_1v80_25 | 0.719 LSB | 0.719 LSB |
| capture margin, 64 stops (macro) | tt_1v80_25 | 1.04 ns | 0.84 ns |
| epoch (macro) | tt_1v80_25 | 298 ns | 302 ns |

The flow extracted a slow and a fast RC corner. The ss Liberty corners take the slow extraction, the ff ones the fast, and tt takes the slow one, because the flow gives no nominal extraction, so the tt delays and power lean high.

## Capture margin

At ss_1v62_m40 a count reaches its capture flop up to 0.91 ns after the count flop's clock, and the capture flop needs 0.35 ns of setup. The CK0, CK8 and SCKL trees are 0.49 to 0.51 ns and nearly cancel. The Liberty clock-to-output alone had been 0.68 ns, so the margin falls by 0.57 ns, to below zero. The select boundaries of the coarse rule have to move later, or the count-to-capture path must get shorter.

## Power-down leakage

The logic leaks 4.92 uA, so the macro meets 5 uA with 0.5% to spare, against the 10% that the budget keeps. Leakage of the routed cells at ff_100C_1v95 in the power-down state, as current at the Liberty's 1.95 V:

| Origin of the cells | Cells | Leakage |
|---|---|---|
| Synthesised gates | 408 | 1.89 uA |
| Flops and latches | 107 | 1.79 uA |
| Clock trees (23 clkbuf_16 among them) | 32 | 0.45 uA |
| Placement buffers (`place*`) | 53 | 0.44 uA |
| Port buffers (`input*`, `output*`) | 39 | 0.35 uA |
| Hold buffer | 1 | 0.01 uA |

By cell type, the 52 dfrtp_1 take 0.95 uA, the 33 dfxtp_1 0.51 uA, the 23 clkbuf_16 0.43 uA and the 36 buf_4 0.28 uA. 348 of the 641 cells have an unknown input. The sampler latches hold the last conversion, and the count, capture and CODE flops have no clear, so everything they feed is taken at its worst.

Each gate is charged below to the registers that its output reaches through gates (shared equally), and each register to its own flops:

| Register group | Flops | Leakage with its gates |
|---|---|---|
| CODE (decode of SQ, captured_a and captured_b, coarse select) | 13 | 1.38 uA |
| count_a, count_b (Gray increment) | 18 | 0.93 uA |
| boost_wait, step_run, misses, window, boost_lock, boost, acquired (the boost) | 23 | 0.76 uA |
| cycles, state | 8 | 0.42 uA |
| captured_a, captured_b | 18 | 0.35 uA |
| Every other register, the clock-gate latches and the output ports | 27 | 1.08 uA |

The 56 flops with an asynchronous clear are those of the wake, the acquisition, the boost, the stop toggle and the handshake. A dfrtp_1 leaks 35 to 38 nW in its cleared state against 27 to 32 nW for a dfxtp_1, so turning one into a dfxtp with a synchronous clear saves only a few nW once its gate is counted.

## Cuts

The logic must come under 4.45 uA to keep 10% margin, 0.48 uA less than now. With the samplers' outputs held low and every flop without a clear forced to zero in the Icarus run, the routed logic would leak 4.14 uA, so known states alone are worth 0.78 uA.

| Cut | Where | Saving |
|---|---|---|
| Hold SQ low in power-down with an AND gate on RUN at each decode input (16 gates at about 7 nW each included) | RTL | 0.29 uA |
| Count the boost's exit wait in `cycles`, which ACQUIRE holds at zero while the boost runs, in units of the 16-cycle window, and drop `boost_wait` | RTL | 0.21 uA |
| Drop `cycles[4]` (no state counts past 15) and `boost_lock[2]` (it counts to 3) | RTL | 0.07 uA |
| Clear count_a and count_b with `down` (dfrtp, with its premium) | RTL | 0.26 uA |
| No port buffers, and a clock tree of clkbuf_4 and clkbuf_8 | flow | about 0.6 uA |

The first three cuts take the logic to about 4.35 uA and the macro to about 4.40 uA. The savings come from this run's per-register shares and from Icarus runs with forced states, not from a new routed run, and the gates of a new netlist will differ.

## Outcome

The flow's share was taken first: trees of clkbuf_2 and clkbuf_4 without dummy loads and unbuffered ports. With the timing fixes of doc/notes/logic-timing-closure.md the routed logic has 601 cells with 112 flops and leaks 4.30 uA at ff_100C_1v95 in its power-down state (flow bench run of the commit that regenerated `flow/routed.json`), under the 4.45 uA that keeps 10% margin. None of the RTL cuts above was needed, and the switched supply was not built.

## Switched supply

If the cuts do not reach it, the logic can sit on a switched supply that a header cuts in power-down. The hd library has no header cell, so the header would be a drawn pfet_01v8_hvt array (about 0.27 nA per um of width off at ff_1v98_105), sized for the logic's peak current with a drop of a few tens of mV. Its gate comes from PD through an always-on buffer. Every logic output that an analog block reads (EN, RUN, RUNM, TRACK, FAST, ARM) and READY, VALID and CODE would need an isolation cell on the always-on supply (lpflow_inputiso or lpflow_isobufsrc) that holds it low while the supply is off. The asynchronous clears must still hold while the supply ramps after PD falls, and the ramp must end before the first REF edge that the wake synchroniser takes, within the 500 ns wake. The flow would need a second power domain and the isolation cells placed on the always-on rail.
