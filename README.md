# ramtof

ramtof is a 13-bit time-to-digital converter hard macro for a pulsed-LIDAR receiver in SKY130. It timestamps each rising edge on STOP against a 250 MHz reference (REF) with a 250 ps LSB over a 2.048 us range. A 9-bit coarse count of ring cycles is combined with a 4-bit fine code taken from an eight-stage injection-locked ring oscillator (ILO), whose 16 phases lie 250 ps apart. A replica ring in a phase-locked loop sets the starve bias that both rings share, so the ILO free-runs close to 250 MHz across PVT and injection lock holds with a small correction. On a cold start, which shows as fewer than 12 of 16 REF cycles with a replica step, the logic raises FAST, which boosts the pump eightfold and lowers the filter's zero resistor until the replica keeps step with REF and the lock detector has held for four cycles (or 96 cycles have passed). The main ring stays in reset until the replica has locked, and a kit flip-flop beside it (`ramtof_release`) then starts it on the next REF rising edge, so the logic's delay cannot choose its lock polarity. The replica ring and the PFD are released from REF in the same way, so the loop always starts with the replica's first edge shortly after a REF edge. Below about an NMOS threshold on VCTRL, where the replica cannot run, FAST also turns on a kick current that charges the filter quickly. Once READY rises, ARM follows two REF cycles later, when both coarse counters run, so a stop in those first 8 ns is ignored like a stop before READY. The macro uses 1.8 V devices only, runs from 1.62 to 1.98 V and from -40 to 105 C, and is not trimmed.

```
              +------------------------------- ramtof ---------------------------------+
 REF ---+---->| ramtof_ilo (main): pulse_gen, 8 x ring_stage, pick-offs               |
        |     |      | PH[15:0]                        | CK0, CK8                      |
        |     |      v                                 v                               |
 STOP --|---->| stop_rx --SCK--> ramtof_samplers --SQ[15:0]--> ramtof_ctrl (RTL) ------|--> CODE[12:0]
        |     |    ^ ARM                 SCKL ------------------->  ^  ^               |--> VALID
 PD ----|---->|----+-------- EN, RUN, RUNM (via ramtof_release), TRACK, FAST, ARM  |--> READY
        |     |                                                     |  | LOCK          |
        +---->| ramtof_pfd --> ramtof_cp --> ramtof_filter --VCTRL--> ramtof_bias      |
              |   ^ FB   |UP,DN                (hold switch,          | PB, NB       |
              |   |      +--> ramtof_lockdet    keeper)              +--> both rings  |
              |   +-- CKR: CK0 of the replica ramtof_ilo (no injection),               |
              |       loaded like the main ring                                       |
              +------------------------------------------------------------------------+
```

## Results

Every figure of the macro's rows below is from the schematic with the routed logic's delays, power and leakage (`flow/routed.json`), the model rows (inl, model_agreement, precision and the project's capture_margin) are from the error model fed by block runs of the schematic at the same corner, the logic rows are from the RTL simulation and the routed netlist, and the drawn core's own rows are from its extracted layout: tuning and pickoff_swing on the core alone, and active_power_drawn and lock_drawn on the whole macro with both rings on the extracted core and every other block on its schematic. The tables are written by `python3 doc/results.py BUILD/signoff/ramtof README.md BUILD/signoff/ramtof_ilo` from the bench logs of one CI run (`bash .ci/run` with an empty HOME on a clean clone of commit 0667673, 8 cores, 2026-12-23), which took 44 minutes (2618 s). It ended SIGNOFF OPEN for both configurations. Each cell is the worst value over the corner's runs. The last five rows of the first table are the project's own rows in `signoff/ramtof.toml` (lock range with REF 3% off either way, lock phase of the main ring, wrong codes from the bad-stop cases of the wake bench, the error model's capture margin, and the routed figures' agreement with the flow's own run). `doc/datasheet.md` is generated from the same run.

The whole macro converts at all three corners, with the schematic carrying the drawn core's extracted wire estimates, at most 0.67 LSB of error after the corner's offset and the main ring locked in the wanted polarity. At ss_1v62_m40, 4 of the 64 stops are lost: with the routed logic delays, the time from a stop until ARM is high again reaches about 16.3 ns there in the worst REF phase, past the bench's 16.125 ns stop spacing and the plan's 16 ns dead time (doc/notes/dead-time-at-ss.md). Every code that came is right. With both rings on the extracted core and the filter at the replica's locked voltage, READY rises 0.364 us after PD at ss_1v62_m40 and the codes after it are right (lock_drawn); at tt_1v80_25 and ff_1v98_105 the same bench gave 0.284 and 0.256 us in runs outside CI on the cells and layout of commit 582b92d. A cold start reaches READY in 0.79 us at tt_1v80_25 and 0.61 us at ff_1v98_105, with the replica's period within 0.1% of 4 ns. At ss_1v62_m40 READY rises at 2.35 us with the replica still 0.106% off, so that run gives no figure: the ring stage sized for the drawn load locks higher in its range there, where Kvco is 229 MHz/V, and the slow gear's tail is slower. On a wake the replica is 0.12% off at ss_1v62_m40 and ff_1v98_105 when READY rises, so neither run gives a figure: the lock detector's 0.2 ns window held for 16 REF cycles cannot see a phase that still moves by a few ps a cycle in the slow gear's tail (doc/notes/ready-settling-at-ss.md). The wake meets 500 ns at tt_1v80_25 (300 ns, REF-gap case 324 ns).

The error model puts the full-range INL at 0.15, 0.04 and 0.21 LSB (tt_1v80_25, ss_1v62_m40, ff_1v98_105) against 0.5, set by the injected phase PH0. Its 16 crossings lie within 1.6, 0.8 and 2.4 ps of the whole-macro window against 10 ps. Precision is 73.0, 72.3 and 73.7 ps, almost all of it quantization (72.2 ps), because the stage jitter that `.noise` gives is only 0.13 to 0.29 ps, an estimate that leaves out the bias lines' share (doc/notes/model-block-runs.md). The counts are now captured at the end of the stop pulse, whose width follows a flop's clock-to-output over the corners, with counter A taken for fine codes 2 to 9, B for 10 to 15 and B + 1 for 0 and 1 (doc/notes/logic-timing-closure.md). With the routed clock trees and count-to-capture paths, the model's capture margin is 0.48, 0.41 and 0.49 ns, against the 0.57, 0.53 and 0.53 ns that the macro bench's stops sample. Captured at the start of the pulse with the earlier select, the routed paths had left -0.09 ns at ss_1v62_m40 (model bench on the flow's first routed run).

Active power at tt_1v80_25 is 1.53 mW analog in a locked window, 0.002 mW for one stop's charge at 1 MS/s and 0.85 mW logic, 2.38 mW in all, against the 2.5 mW limit, on the schematic with the extracted wire estimates. With both rings on the extracted core it is 2.43 mW (active_power_drawn). The logic's share is OpenSTA on the routed netlist with its clock trees and extracted parasitics, every pin annotated from a gate-level run of the conversion workload; the synthesised netlist with one estimated buffer a clock had given 0.68 mW. The power-down current at ff_1v98_105 is 4.34 uA against 5 uA, of which 4.30 uA is the leakage of the 601 routed cells in the state that a gate-level run reaches with PD high and REF stopped (the worst state of a cell with an unknown input).

The logic bench gives no failure and the reset test no unknown output, on the RTL and on the synthesised gate netlist. The routed logic meets setup (0 ns, a clock-gating latch that borrows part of its transparent phase) and hold (0.17 ns) at the slow and fast corners with a 5% derate, with no routing, antenna or electrical violation. It holds 601 cells with 112 flops in 6165 um2, against the plan's 200 cells and 60 flops.

Other figures printed by the CI run:

| Figure | tt_1v80_25 | ss_1v62_m40 | ff_1v98_105 |
|---|---|---|---|
| macro: READY (epoch), smallest capture margin of the selected counter | 282 ns, 0.57 ns | 294 ns, 0.53 ns | 258 ns, 0.53 ns |
| wake: VCTRL droop over the 1 ms hold (negative is a rise) | -0.08 mV | 0.01 mV | 0.13 mV |
| wake: READY or first code, replica period error after READY | READY 276 ns, first code 300 ns, 0.026% | -0.119% (does not stand, no figure) | 0.114% (does not stand, no figure) |
| wake, REF-gap case: first code, replica period error | 324 ns, 0.070% | not run | not run |
| startup: FAST falls, READY, replica period error | 0.71 us, 0.79 us, 0.010% | 1.55 us, 2.35 us, 0.106% (does not stand, no figure) | 0.53 us, 0.61 us, 0.084% |
| loop: crossover of the slow and boosted gear | 3.29 MHz, 6.11 MHz | 1.11 MHz, 3.42 MHz | 3.54 MHz, 6.00 MHz |
| loop: Kvco, pump mismatch, PFD reset after REF | 824 MHz/V, 0.07%, 514 ps | 229 MHz/V, 0.10%, 826 ps | 1006 MHz/V, 0.13%, 404 ps |
| loop: slow and boosted gear's phase margin | 50.4 deg, 37.3 deg | 58.3 deg, 52.4 deg | 49.9 deg, 30.1 deg |
| model: sampling instant after STOP, stage jitter | 427 ps, 0.19 ps | 599 ps, 0.13 ps | 351 ps, 0.29 ps |
| model: injection delay t_inj, full-range DNL from 64 stops a code, REF to CK0 | 205 ps, 0.19 LSB, 494 ps | 282 ps, 0.06 LSB, 605 ps | 167 ps, 0.27 LSB, 425 ps |
| loop: bias-line pole, and its ratio to the slow and boosted gear's crossover | 18.9 MHz, 5.75, 3.09 | 26.7 MHz, 24.1, 7.80 | 17.8 MHz, 5.04, 2.97 |
| lockrange: range held with REF slow, fast | 4.0%, 4.0% | 3.5%, 3.0% | 4.0%, 4.0% |
| flow: counter capture slack beyond its 0.4 ns, early and late side (slow and fast corner) | | 0.28 ns, 0.20 ns | 0.32 ns, 0.68 ns |

<!-- results: generated by doc/results.py -->

| Row | Limit | tt_1v80_25 | ss_1v62_m40 | ff_1v98_105 |
|---|---|---|---|---|
| function_typ | at most 1 LSB | 0.2502 |  |  |
| conversion_error | at most 1 LSB | 0.2502 | 0.6666 | 0.2502 |
| missing_codes | at most 0 | 0 | 4 | 0 |
| offset | reported (stretch) | 0.5467 | 1.13 | 0.5465 |
| fine_dnl | at most 0.3 LSB | 0.3955 | 0.1155 | 0.4833 |
| fine_dnl_stretch | at most 0.15 LSB (stretch) | 0.3955 | 0.1155 | 0.4833 |
| inl | at most 0.5 LSB | 0.1504 | 0.0352 | 0.2092 |
| model_agreement | at most 10 ps | 1.646 | 0.762 | 2.37 |
| precision | at most 80 ps (stretch) | 72.98 | 72.31 | 73.67 |
| wake | at most 500 ns | 300.1 | no figure (wake does not stand: replica period 3995.23 ps at READY; REF-gap case not run) | no figure (wake does not stand: replica period 4004.55 ps at READY; REF-gap case not run) |
| ready | reported (stretch) | 276.1 | no figure (wake does not stand: replica period 3995.23 ps at READY; REF-gap case not run) | no figure (wake does not stand: replica period 4004.55 ps at READY; REF-gap case not run) |
| active_power | at most 2.5 mW | 2.38 |  |  |
| pd_current | at most 5 uA |  |  | 4.343 |
| loop_stability | at least 45 deg | 37.26 | 52.4 | 30.11 |
| startup | at most 3 us | 0.7921 | no figure (READY at 2346.1 ns does not stand: replica period 4004.24 ps at READY) | 0.6081 |
| logic_bench | at most 0 | 0 |  |  |
| logic_reset | at most 0 | 0 |  |  |
| logic_setup | at least 0 ns | 0 |  |  |
| logic_hold | at least 0 ns | 0.1674 |  |  |
| logic_route | at most 0 | 0 |  |  |
| lock_range | at least 1 | 1 | 1 | 1 |
| lock_phase | at least 1 | 1 | 1 | 1 |
| bad_stop | at most 0 | 0 | 0 | 0 |
| capture_margin | at least 0.4 ns | 0.4766 | 0.4114 | 0.4937 |
| routed_figures | at most 0 | 0 |  |  |

| Row of the drawn core (extracted) | Limit | tt_1v80_25 | ss_1v62_m40 | ff_1v98_105 |
|---|---|---|---|---|
| tuning | at most 4 ns | 2.481 | 3.81 | 1.976 |
| pickoff_swing | at most 10 % | 0 | 0 | 0 |
| active_power_drawn | at most 2.5 mW | 2.431 |  |  |
| lock_drawn | at least 1 |  | 1 |  |

| Bench | Runs | CPU-minutes per run | CPU-minutes in all |
|---|---|---|---|
| fine | 30 | 1.2 to 2.6 | 58 |
| flow | 1 | 3.6 to 3.6 | 4 |
| ilo | 3 | 0.1 to 0.2 | 0 |
| lock | 1 | 6.8 to 6.8 | 7 |
| lockrange | 3 | 1.6 to 2.4 | 6 |
| logic | 1 | 0.0 to 0.0 | 0 |
| loop | 3 | 1.7 to 1.9 | 5 |
| macro | 3 | 13.7 to 14.5 | 43 |
| model | 3 | 4.3 to 5.0 | 14 |
| pd | 1 | 0.9 to 0.9 | 1 |
| power | 1 | 4.3 to 4.3 | 4 |
| power_drawn | 1 | 6.4 to 6.4 | 6 |
| startup | 3 | 6.8 to 8.4 (1 without a figure) | 15 |
| wake | 3 | 6.7 to 10.8 | 24 |
| fault circuit_injector_on_vss (lockrange) | 3 | 1.5 to 2.4 | 6 |
| fault circuit_sampler_copy (model) | 3 | 2.9 to 3.6 | 10 |
| fault logic_counter_b_start (logic) | 1 | 0.0 to 0.0 | 0 |
| recorded in all | | | 204 |

<!-- end of results -->

Rows that are not met, and parts of the specification that are not built yet, are listed in `signoff/pending`, which CI prints. Design failures met on the way, with their causes and fixes, are kept in `doc/notes/`, and the findings of the design review are in `doc/design_review.rst`.

## Error model

The error model (`model/ramtof_model.py`) turns block runs of one corner into the converter's linearity over the whole range. Each fine code is as wide as the time between two sampler decisions, and a decision is the phase's crossing after REF, moved by the sampler's offset over the crossing slope. Jitter is Gaussian, with one stage's sigma from `.noise` of a ring stage at its crossing, growing as the square root of the stages since injection. It is an estimate, because ngspice has no periodic noise analysis, and the injection is taken to reset the phase every REF cycle. The counters change a pick-off delay, the routed clock tree and the routed count-to-capture path with the capture flop's setup after PH0 and PH8, are captured a stop-path delay and the routed SCKL tree after STOP, and are selected by the fine code as the logic selects them. Stops spread evenly over the 2.048 us range give DNL and INL from code density, and the single-shot precision with quantization included.

The `model` bench runs at each corner without mismatch. It runs the fine bench's two-core run with the replica searched to 1 ps of 4 ns, the sampler offsets, `.noise` of a ring stage (default solver, with a check that res_high_po gives 4kTR of noise), and a 103 ns window of the whole analog macro with VCTRL held at the searched value. That window gives the 16 crossings that the model's are compared with, and the counter timing. The samplers' effective sampling instant, which lies well after their clock edge at the slow corner, is found by bisection on an input ramp at the stop receiver and the sampler array. What these runs leave out is listed in doc/notes/model-block-runs.md. The model's capture margin is held to 0.4 ns by a row of the project's own (`capture_margin`).

## Logic bench

The `logic` bench (`benches/logic.py` with the testbench `benches/logic_tb.sv`) runs `rtl/ramtof_ctrl.sv` in Icarus, then the same stimulus on the netlist that yosys maps onto the hd cells, simulated with the kit's Verilog models and no cell delays. The Python side makes every stop's SQ pattern and expected code from the error model, with 16 ideal phases 250 ps apart after t_inj, and the testbench applies them and checks CODE at each VALID. REF runs at 250 MHz. CK0 follows REF by the REF-to-CK0 time at the logic's ports and CK8 2 ns later, both delayed into the RTL by the routed clock tree, count-to-capture path and capture setup less the routed SCKL tree, as in the whole-macro runs, and the main ring starts on the first REF rising edge after RUNM, as `ramtof_release` starts it. After RUN the replica's CK0 runs at half frequency for 48 cycles on a cold wake and then 60 ps after REF, and LOCK follows it through a 32 ns delay. A model of the stop receiver fires only on an armed STOP edge (the arming latch is transparent while STOP is low), stays disarmed from its pulse until ARM has fallen, sets SQ at the sampling instant and raises SCKL at the capture delay for the corner's pulse width. The counts are captured at the end of the pulse.

The analog delays (REF to CK0 as t_inj plus the pick-off, STOP to the sampling instant and to SCKL, and SCKL's width) come from the model bench logs and window of the CI run on commit 4a1fdc0 (schematic). The counter and ARM delays are read from `flow/routed.json` when the bench runs, so they follow the routed logic (see Logic flow).

| Corner | REF to CK0 | STOP to sampling instant | STOP to SCKL | SCKL width |
|---|---|---|---|---|
| tt_1v80_25 | 146 + 285 = 431 ps | 313 ps | 426 ps | 920 ps |
| ss_1v62_m40 | 250 + 446 = 696 ps | 451 ps | 669 ps | 1597 ps |
| ff_1v98_105 | 125 + 201 = 326 ps | 275 ps | 360 ps | 681 ps |

| Case | Stimulus | Must hold |
|---|---|---|
| corner | each corner's delays, a cold wake, 80 stops at both ends and inside every fine code, 48 random stops past the 2.048 us wrap | every code equals the model's |
| capture_margin | the corner runs' boundary stops with SCKL rising 0.4 ns late, or falling 0.4 ns early | every code equals the model's at the measured delays |
| release_sweep | REF to CK0 from 0.125 to 3.875 ns in 16 steps at the typical delays, the phases moving with CK0, 48 random stops each | codes equal the model's from 0.125 to 0.875 ns (the measured range with 0.25 ns margin), and at every step follow floor(t / 250 ps + offset) mod 8192 with one offset |
| stop_in_pd | three stops in power-down | none converted |
| stop_before_ready | stops in BIAS, ACQUIRE, MAIN and in the two REF cycles after READY | none converted |
| dead_time | a second stop 2, 4, 8, 12 and 15 ns after a converted one | none converted up to 8 ns, the first code stands |
| runt | STOP pulses of 0.3, 0.6 and 0.9 ns, and re-rises 1.2 and 2.5 ns after a 0.6 ns pulse | a runt is lost or gives its own code, the re-rises give none |
| ref_lost_acquire | REF held low, and held high, in acquisition | EN, RUN and TRACK low within two REF periods of REF's last edge, every output low until REF returns, then a new wake |
| ref_lost_convert | the same in conversion, 0.2 ns after a stop | no VALID for that stop, then a new wake |
| pd_pending | PD 0.7 ns after a stop | no VALID for that stop, then a new wake |
| stop_rate | 32 stops 16.037 ns apart, with the typical and the slow corner's delays | every stop converted with the model's code |
| bubble | one sampler wrong in every stop | the bubble correction removes it |

Every wrong code counts as one failure in `logic.failures`, and so does a code for a stop that must be ignored, a missing code, VALID without a stop, ARM low for more than 16 ns after a converted stop, an output high in power-down or after a REF loss, RUNM under FAST, a cold wake without FAST, and a code off its step's offset. The bench prints the offset of each release step. It moves by exactly one whole cycle where counter A's first clock, delayed as above, passes READY's retiming on REF falling (between 1.375 and 1.625 ns at the typical delays in the CI run on commit c590aeb), well outside the measured range.

The reset test (`benches/logic_reset.sv`) starts with every register and input unknown, raises PD, holds REF low for 40 ns and then runs it for 10 cycles with PD still high, and counts the output bits that are X or Z, on the RTL and on the gate netlist. With REF stopped only the control outputs (EN, RUN, RUNM, TRACK, FAST, ARM, VALID, READY) are counted, because the RTL clears CODE on REF edges and has no asynchronous clear for it. VALID and READY are low then, so CODE is not read. With REF running every output is counted. `logic.unknown_outputs` is the sum of the four counts.

## Logic flow

The `flow` bench (`benches/flow.py`) takes `rtl/ramtof_ctrl.sv` through the stock OpenROAD flow for sky130hd with the settings in `flow/config.mk` and the constraints in `flow/ramtof_ctrl.sdc`, on one thread. The flow repairs at the slow (ss_n40C_1v60) and fast (ff_100C_1v95) Liberty corners together with a 5% derate. The bench then extracts the routed layout with the kit's maximum and minimum RC rules and times each corner alone in OpenSTA, with that corner's own capture bounds. It prints the worst setup and hold slack, the violations (detailed-routing DRC, antenna nets and pins, and max slew, capacitance, fanout and min pulse width at both corners), the cells, flops and area.

| Clock or path | Constraint | Reason |
|---|---|---|
| REF, CK0, CK8, CKR | 4 ns | CK0 and CK8 carry a source latency of 0.326 to 0.696 ns, REF to CK0 at the logic's ports over the three corners, or the corner's own value with 0.1 ns either way when one corner is timed alone; CK8 is half a cycle after CK0 |
| SCKL | 2 ns, 1 ns high | the stop pulse; the counts are captured on its falling edge |
| counter to capture flop | maximum and minimum delay, per corner | the selected count must settle 0.4 ns before the earliest capture and hold until 0.4 ns after the latest |
| SCKL to ARM falling | 4 ns | the receiver holds itself disarmed until ARM falls, so ARM must only fall before the REF domain can raise it again |
| stop data to REF | 7 ns, no hold check | CODE loads two REF edges after the toggle's synchroniser |
| CKR, PD and LOCK crossings | 2 to 4 ns, no hold check | synchronised, or cleared by REF levels |

The bench also regenerates the routed figures that the analog runs read and compares them with the committed `flow/routed.json` (`routed_figures`, a row of the project's own). `benches/routed.py` makes that file from a flow run: OpenSTA clock trees, count-to-capture paths with the capture setup, and output delays at the Liberty corner of each analog corner, the power-down leakage of every routed cell in the state that a gate-level Icarus run of the netlist reaches with PD high and REF stopped (its worst state where an input is unknown), and the logic power at tt_025C_1v80 with the parasitics and the clock trees, its activity from a gate-level run of the conversion workload. The flow gives only slow and fast RC, so the tt figures use the slow extraction and lean high. After any change to the RTL or the flow, regenerate it with `python3 benches/routed.py RUN --write` on the flow bench's run folder. The changes that closed the logic's timing, and what each attempt gave, are in doc/notes/logic-timing-closure.md.

## Drawn core

The ILO core `ramtof_ilo` (pulse generator, eight stages, pick-offs) is drawn by `layout/ramtof_ilo.py`, a klayout.db script that reads every device size from `cells/` when it runs. The ring is folded into two rows of four, stage k above stage 9-k, with a dummy slice at each end of both rows and the pulse generator beside stage 1. Every stage-to-stage link, the closing crossing included, is 15.53 um long, and every phase is labelled halfway along its own link, so each phase reaches its pin through the same wire. In each stage the switching PMOS and NMOS face each other across a channel that holds only the four phases, and the starve devices sit in rows of their own. The pick-off's inputs sit in stage 1's slice and its latch beside stage 8. Its X and Y, which switch in opposite directions, run between them in met4 with TAIL in the middle at a 1.6 um pitch, which keeps their coupling to 1.75 fF (doc/notes/drawn-pickoff-coupling.md).

The replica is a second instance of the same cell, with REF tied low and its own RUN. It is meant to sit directly below the main core, mirrored, so that both cores share the VDD, VSS, PB and NB straps at their left ends and see the same neighbours and loads. The macro's top level, and so this placement, is not drawn yet.

![ramtof_ilo layout](doc/ramtof_ilo_layout.png)

The core is DRC clean in the kit's KLayout deck and in Magic, and its LVS matches the schematic without the schematic's wire estimates (`signoff/ramtof_ilo.toml`, whose LVS netlists of the core and of its two drawn leaves, the ring stage and the pulse generator, are written by `layout/lvs_netlist.py`). Its extracted phases carry about 9 fF of wiring each (`make layout`), and the schematic carries the same: each phase's coupling to its complementary phase and the rest to VSS, with the extraction's wiring on the pick-off (the couplings among X, Y and TAIL included), the pulse generator, the starve nodes, INJ and the bias and RUN lines. The ring stage, the bias cell, the pulse generator and the pick-off are sized for that load, with lvt NMOS in the stage's inverters and latch and in the pulse generator's NAND stack; the sizing runs, and the first build's 3.31 mW with the drawn core, are in doc/notes/drawn-core-power.md. The core's own rows are in the results above: tuning and pickoff_swing on the core alone, active_power_drawn on the whole macro with both rings on the extracted core and every other block on its schematic, and lock_drawn, the same macro started from the locked filter voltage at ss_1v62_m40, where READY must rise and the codes after it be right. The models configuration simulates the schematic of the core, because the whole-macro runs on the extraction would add CPU time, and `fine_dnl` is not judged on the extraction; both stand in `signoff/pending`.

## Set-up and commands

You need the machine's EDA tools (ngspice 45 with d_cosim and Icarus support, Icarus Verilog, yosys with read_slang, OpenSTA, Magic, Netgen, KLayout and a Python with the klayout module in `$PYTHON_EXE`) and the sky130A PDK under `$PDK_ROOT`. The project also needs `signoff`, the sign-off command installed on this machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

On a fresh machine, these two commands do all set-up and run the main job and the tests:

```
make setup typ
bash .ci/run
```

`make typ` runs the whole macro at the typical corner from a locked start and prints the code against the true interval for 64 stop edges. `bash .ci/run` installs what the benches and tests use, runs the unit tests with pytest, draws the core, prints `signoff/pending` and runs `signoff run` on `signoff/ramtof.toml` and `signoff/ramtof_ilo.toml` (the README's test command is `make ci`).

| Command | What it runs |
|---|---|
| `make typ` | whole macro at tt_1v80_25, 64 stops |
| `make corners CORNER=ss_1v62_m40` | the same at one corner; `CORNER=all` runs every corner |
| `make mc` | fine-stage bench with 10 fixed-seed mismatch samples |
| `make wake` | 1 ms hold in power-down on transistors, then PD release, time to READY and to the first code |
| `make loop`, `make startup`, `make power`, `make pd`, `make lockrange` | the other benches at `CORNER` (default tt_1v80_25) |
| `make gds` | draws the ILO core into `build/gds/ramtof_ilo.gds` and writes its LVS netlist |
| `make layout` | draws the core, runs DRC, LVS and extraction, reports the wiring on each phase and runs the fine bench on the extracted rings |
| `make crossed` | loop, lock-range and power-down benches at five crossed corners (outside CI) |
| `make test` | unit tests of the measurement code |
| `make model` | error model at `CORNER`: block runs, then full-range DNL, INL, precision, capture margin and the crossing agreement |
| `make logic` | the logic bench (the RTL and its gate netlist in Icarus against the error model's codes, and the reset test) and the stock flow with its routed timing |
| `make datasheet` | `doc/datasheet.md` and its plots from the last `signoff run` in `build/signoff/` |
| `make ci` | unit tests, the core's drawing, `signoff run` on both configurations, then the datasheet from that run |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block, with the reason for each size beside the device |
| `rtl/` | `ramtof_ctrl`, the conversion control in SystemVerilog |
| `benches/` | command benches (Python around ngspice decks), the d_cosim wrappers and the logic workload |
| `flow/` | `routed.json`, the routed logic's delays, power-down leakage and logic power, which `python3 benches/routed.py RUN --write` makes from a flow run and `--check` holds to it |
| `layout/` | the klayout.db script that draws `ramtof_ilo`, its picture, LVS-netlist and phase-wiring scripts |
| `signoff/` | the sign-off configurations (the whole macro, kind models, and the drawn core, kind analog), the locked limits and the pending list |
| `model/` | the error model: fine bins from the phase crossings, sampler offsets referred to time, jitter, counter alignment, code density |
| `tests/` | unit tests of the measurement code, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet with its generator and plots, the design review table, the notes on design failures and the layout picture |

## CPU cost

Every ngspice run uses one thread, and `make ci` lets `signoff run` use every core of the machine, with the drawn core's run alongside on two more. The CI run named in the results above took 44 minutes (2618 s) on 8 cores with nothing else running, and 223 CPU-minutes in all: the user and system time of `bash .ci/run` and every process under it, set-up and tests included, from `/usr/bin/time -v`. The CPU table gives the cost of each bench run that printed its CPU time in that run, with the reruns of the planted faults: 204 CPU-minutes. The startup run at ss_1v62_m40 that gave no figure prints no CPU time. The logic bench and the stock flow with its routed timing and the regenerated routed figures take about 4 CPU-minutes together, and the planted logic fault a few seconds more. The whole-macro power run with both rings on the extracted core (power_drawn) takes about 6, and the lock run on the extracted core at ss_1v62_m40 (lock) about 7. The run on commit 81f94ab, without the lock run, took 218, runs before the ring stage was resized 226 to 247 CPU-minutes, and earlier runs 156 to 316, so the cost of a run moves with the machine by up to a factor of two. All of CI is held to 200 CPU-minutes, so that it ends inside 120 minutes on a 2-core machine; at 223 it is over, which stays listed in `signoff/pending`.
