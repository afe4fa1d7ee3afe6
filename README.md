# ramtof

ramtof is a 13-bit time-to-digital converter hard macro for a pulsed-LIDAR receiver in SKY130. It timestamps each rising edge on STOP against a 250 MHz reference (REF) with a 250 ps LSB over a 2.048 us range. A 9-bit coarse count of ring cycles is combined with a 4-bit fine code taken from an eight-stage injection-locked ring oscillator (ILO), whose 16 phases lie 250 ps apart. A replica ring in a phase-locked loop sets the starve bias that both rings share, so the ILO free-runs close to 250 MHz across PVT and injection lock holds with a small correction. On a cold start, which shows as fewer than 12 of 16 REF cycles with a replica step, the logic raises FAST, which boosts the pump eightfold and lowers the filter's zero resistor until the replica keeps step with REF. The main ring stays in reset until the replica has locked, and a kit flip-flop beside it (`ramtof_release`) then starts it on the next REF rising edge, so the logic's delay cannot choose its lock polarity. The replica ring and the PFD are released from REF in the same way, so the loop always starts with the replica's first edge shortly after a REF edge. Below about an NMOS threshold on VCTRL, where the replica cannot run, FAST also turns on a kick current that charges the filter quickly. The macro uses 1.8 V devices only, runs from 1.62 to 1.98 V and from -40 to 105 C, and is not trimmed.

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

The error model does not exist yet, so the model and logic rows are not measured. Every figure of the macro's rows below is from the schematic, and the drawn core's own row is from its extracted layout. The tables are written by `python3 doc/results.py BUILD/signoff/ramtof README.md BUILD/signoff/ramtof_ilo` from the bench logs of one CI run (`bash .ci/run` on a clean clone of commit 01f3a21, 8 cores, 2026-12-20), except the drawn core's row, which comes from `signoff run -j 2 signoff/ramtof_ilo.toml` on the same layout and cells. That run ended SIGNOFF FAIL, because its pending list did not yet name the conversion, missing-code and lock-phase rows at ss_1v62_m40 and ff_1v98_105, nor the power row. The first three are listed now, and the power bench was changed (see below). Each cell is the worst value over the corner's runs. The last three rows of the first table are the project's own rows in `signoff/ramtof.toml` (lock range with REF 3% off either way, lock phase of the main ring, and wrong codes from the bad-stop cases of the wake bench).

The whole macro converts at tt_1v80_25, but not at the other two corners. At ss_1v62_m40 it never reaches READY. With the logic outputs delayed by their corner's Liberty figures, the replica loop holds a phase error of half a cycle, where the PFD's long reset hides the edges, and the lock detector never releases the sequencer (doc/notes/wake-pfd-false-lock.md). At ff_1v98_105 acquisition takes about 410 ns and READY comes at 646 ns, past the 500 ns wake limit and too late for the macro's sweep. The rows that depend on READY at those corners are in `signoff/pending`.

In that run the power bench still took its window at a fixed 300 ns, before READY, and gave no figure. The bench now takes its window and its one stop after READY. Run alone on the same commit plus that change (`signoff sim signoff/ramtof.toml power --corner tt_1v80_25`), it gives 1.33 mW analog in a locked window, 0.002 mW for one stop's charge at 1 MS/s and 0.65 mW logic (OpenSTA, buffered clock nets, every pin annotated from a gate-level run of the workload), 1.99 mW in all, against the 2.5 mW limit.

Other figures printed by the CI run:

| Figure | tt_1v80_25 | ss_1v62_m40 | ff_1v98_105 |
|---|---|---|---|
| macro: READY, smallest capture margin of the selected counter | 346 ns, 1.04 ns | no READY in 1.66 us | 646 ns, too late for the sweep |
| wake: VCTRL droop over the 1 ms hold (negative is a rise) | -0.02 mV | 0.03 mV | 0.04 mV |
| wake: replica period error at READY | -0.195% | no READY | no READY |
| loop: crossover of the slow and boosted gear | 2.41 MHz, 7.28 MHz | 1.20 MHz, 6.09 MHz | 2.58 MHz, 7.11 MHz |
| loop: Kvco, pump mismatch | 895 MHz/V, 0.15% | 370 MHz/V, 0.09% | 1077 MHz/V, 0.30% |
| loop: bias-line pole over crossover, slow and boosted gear | 4.94, 1.64 | 12.5, 2.46 | 4.62, 1.68 |
| lockrange: range held with REF slow, fast | 4.0%, 4.0% | 3.0%, 4.0% | 3.5%, 4.0% |
| lockrange: PH0 after REF with REF 3% slow, 3% fast | 61 ps, 155 ps | 108 ps, 288 ps | 17 ps, 122 ps |

<!-- results: generated by doc/results.py -->

| Row | Limit | tt_1v80_25 | ss_1v62_m40 | ff_1v98_105 |
|---|---|---|---|---|
| function_typ | at most 1 LSB | 0.7031 |  |  |
| conversion_error | at most 1 LSB | 0.7031 | no figure (READY never rose) | no figure (62 of 64 stops after READY; the run ended early) |
| missing_codes | at most 0 | 0 | no figure (READY never rose) | no figure (62 of 64 stops after READY; the run ended early) |
| offset | reported (stretch) | 0.5936 | no figure (READY never rose) | no figure (62 of 64 stops after READY; the run ended early) |
| fine_dnl | at most 0.3 LSB | 0.4196, 1 of 10 runs gave none | 0.2432 | 0.3566, 5 of 10 runs gave none |
| fine_dnl_stretch | at most 0.15 LSB (stretch) | 0.4196, 1 of 10 runs gave none | 0.2432 | 0.3566, 5 of 10 runs gave none |
| inl | at most 0.5 LSB | not run | not run | not run |
| model_agreement | at most 10 ps | not run | not run | not run |
| precision | at most 80 ps (stretch) | not run | not run | not run |
| wake | at most 500 ns | no figure (wake does not stand: replica period 3992.19 ps at READY; gap_replica period 3991.84 ps at READY) | no figure (READY never rose) | no figure (READY never rose) |
| ready | reported (stretch) | no figure (wake does not stand: replica period 3992.19 ps at READY; gap_replica period 3991.84 ps at READY) | no figure (READY never rose) | no figure (READY never rose) |
| active_power | at most 2.5 mW | no figure (READY not up before the power window) |  |  |
| pd_current | at most 5 uA |  |  | 4.138 |
| loop_stability | at least 45 deg | 22.64 | 29.91 | 20.06 |
| startup | at most 3 us | no figure (READY at 2030.1 ns does not stand: replica period 3993.67 ps at READY) | no figure (not finished) | 1.744 |
| logic_bench | at most 0 | not run |  |  |
| logic_reset | at most 0 | not run |  |  |
| logic_setup | at least 0 ns | not run |  |  |
| logic_hold | at least 0 ns | not run |  |  |
| logic_route | at most 0 | not run |  |  |
| lock_range | at least 1 | 1 | 1 | 1 |
| lock_phase | at least 1 | 1 | no figure (READY never rose) | no figure (62 of 64 stops after READY; the run ended early) |
| bad_stop | at most 0 | 0 | no figure (READY never rose) | no figure (READY never rose) |

| Row of the drawn core (extracted) | Limit | tt_1v80_25 | ss_1v62_m40 | ff_1v98_105 |
|---|---|---|---|---|
| tuning | at most 4 ns | 3.404 | 5.444 | 2.613 |

| Bench | Runs | CPU-minutes per run | CPU-minutes in all |
|---|---|---|---|
| fine | 30 | 4.6 to 6.3 (6 without a figure) | 134 |
| ilo | 3 | 0.3 to 0.3 | 1 |
| lockrange | 3 | 5.7 to 6.8 | 18 |
| loop | 3 | 2.2 to 3.3 | 8 |
| macro | 3 | 49.7 to 49.7 (2 without a figure) | 50 |
| pd | 1 | 2.0 to 2.0 | 2 |
| power | 1 | none recorded (1 without a figure) | 0 |
| startup | 3 | 53.2 to 53.2 (2 without a figure) | 53 |
| wake | 3 | 44.4 to 44.4 (2 without a figure) | 44 |
| recorded in all | | | 311 |

<!-- end of results -->

Rows that are not met, and parts of the specification that are not built yet, are listed in `signoff/pending`, which CI prints. Design failures met on the way, with their causes and fixes, are kept in `doc/notes/`, and the findings of the design review are in `doc/design_review.rst`.

## Drawn core

The ILO core `ramtof_ilo` (pulse generator, eight stages, pick-offs) is drawn by `layout/ramtof_ilo.py`, a klayout.db script that reads every device size from `cells/` when it runs. The ring is folded into two rows of four, stage k above stage 9-k, with a dummy slice at each end of both rows and the pulse generator beside stage 1. Every stage-to-stage link, the closing crossing included, is 15.53 um long, and every phase is labelled halfway along its own link, so each phase reaches its pin through the same wire. In each stage the switching PMOS and NMOS face each other across a channel that holds only the four phases, and the starve devices sit in rows of their own.

The replica is a second instance of the same cell, with REF tied low and its own RUN. It is meant to sit directly below the main core, mirrored, so that both cores share the VDD, VSS, PB and NB straps at their left ends and see the same neighbours and loads. The macro's top level, and so this placement, is not drawn yet.

![ramtof_ilo layout](doc/ramtof_ilo_layout.png)

The core is DRC clean in the kit's KLayout deck and in Magic, and its LVS matches the schematic without the schematic's wire estimates (`signoff/ramtof_ilo.toml`). Its extracted phases carry 8.7 to 10.4 fF of wiring (`make layout`), against the 5 fF that the schematic estimates, and the extracted ring is too slow to reach 4 ns at ss_1v62_m40 with VCTRL 0.5 V below VDD. Until the ring stage is resized for the drawn load, the models configuration simulates the schematic of the core, and `fine_dnl` is not judged on the extraction. Both stand in `signoff/pending`, and the figures of the core's own row are in the results above.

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
| `make ci` | unit tests, the core's drawing, then `signoff run` on both configurations |

`make model`, `make logic` and `make datasheet` are not built yet and stop with an error.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block, with the reason for each size beside the device |
| `rtl/` | `ramtof_ctrl`, the conversion control in SystemVerilog |
| `benches/` | command benches (Python around ngspice decks), the d_cosim wrappers and the logic workload |
| `layout/` | the klayout.db script that draws `ramtof_ilo`, its picture, LVS-netlist and phase-wiring scripts |
| `signoff/` | the sign-off configurations (the whole macro, kind models, and the drawn core, kind analog), the locked limits and the pending list |
| `tests/` | unit tests of the measurement code, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the design review table, the notes on design failures and the layout picture |

## CPU cost

Every ngspice run uses one thread, and `make ci` lets `signoff run` use every core of the machine, with the drawn core's short run alongside on two more. The CPU table in the results above gives the cost of each bench run that printed a figure, from the CI run named there. That run took 135 minutes (8113 s) on 8 cores, but other runs shared the machine during its first hour (the crossed corners on two cores, then one debugging run and one power run), so a clean run is faster. The whole-macro runs cost about 2 CPU-seconds per simulated nanosecond on a loaded machine, the startup bench now simulates the whole macro to 3.2 us when READY does not come, and the fine bench costs 5 to 6 CPU-minutes per sample. The 75-minute aim for CI is missed and listed in `signoff/pending`. After that run, the macro run gives up at 600 ns when READY has not risen and the wake bench skips its REF-gap case once its wake figure is withheld, which cuts the two longest failing runs.
