# ramtof

ramtof is a 13-bit time-to-digital converter hard macro for a pulsed-LIDAR receiver in SKY130. It timestamps each rising edge on STOP against a 250 MHz reference (REF) with a 250 ps LSB over a 2.048 us range. A 9-bit coarse count of ring cycles is combined with a 4-bit fine code taken from an eight-stage injection-locked ring oscillator (ILO), whose 16 phases lie 250 ps apart. A replica ring in a phase-locked loop sets the starve bias that both rings share, so the ILO free-runs close to 250 MHz across PVT and injection lock holds with a small correction. The macro uses 1.8 V devices only, runs from 1.62 to 1.98 V and from -40 to 105 C, and is not trimmed.

```
              +------------------------------- ramtof ---------------------------------+
 REF ---+---->| ramtof_ilo (main): pulse_gen, 8 x ring_stage, pick-offs               |
        |     |      | PH[15:0]                        | CK0, CK8                      |
        |     |      v                                 v                               |
 STOP --|---->| stop_rx --SCK--> ramtof_samplers --SQ[15:0]--> ramtof_ctrl (RTL) ------|--> CODE[12:0]
        |     |    ^ ARM                 SCKL ------------------->  ^  ^               |--> VALID
 PD ----|---->|----+----------------------------- EN, RUN, RUNM, TRACK, ARM           |--> READY
        |     |                                                     |  | LOCK          |
        +---->| ramtof_pfd --> ramtof_cp --> ramtof_filter --VCTRL--> ramtof_bias      |
              |   ^ FB   |UP,DN                (hold switch,          | PB, NB       |
              |   |      +--> ramtof_lockdet    keeper)              +--> both rings  |
              |   +-- CKR: CK0 of the replica ramtof_ilo (no injection),               |
              |       loaded like the main ring                                       |
              +------------------------------------------------------------------------+
```

## Results

Every figure below names the run that made it and whether it comes from the schematic, the extracted layout or the model. Nothing is drawn or extracted yet, and the error model does not exist yet, so every figure is from the schematic.

RESULTS_TABLE

Rows that are not met, and parts of the specification that are not built yet, are listed in `signoff/pending`, which CI prints.

## Set-up and commands

You need the machine's EDA tools (ngspice 45 with d_cosim and Icarus support, Icarus Verilog, yosys with read_slang, OpenSTA) and the sky130A PDK under `$PDK_ROOT`. The project also needs `signoff`, the sign-off command installed on this machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

On a fresh machine, these two commands do all set-up and run the main job and the tests:

```
make setup typ
bash .ci/run
```

`make typ` runs the whole macro at the typical corner from a locked start and prints the code against the true interval for 64 stop edges. `bash .ci/run` installs what the benches and tests use, runs the unit tests with pytest, prints `signoff/pending` and runs `signoff run signoff/ramtof.toml` (the README's test command is `make ci`).

| Command | What it runs |
|---|---|
| `make typ` | whole macro at tt_1v80_25, 64 stops |
| `make corners CORNER=ss_1v62_m40` | the same at one corner; `CORNER=all` runs every corner |
| `make mc` | fine-stage bench with 10 fixed-seed mismatch samples |
| `make wake` | 1 ms hold in power-down on transistors, then PD release, time to READY and to the first code |
| `make loop`, `make startup`, `make power`, `make pd`, `make lockrange` | the other benches at `CORNER` (default tt_1v80_25) |
| `make test` | unit tests of the measurement code |
| `make ci` | unit tests, then `signoff run` |

`make layout`, `make model`, `make logic` and `make datasheet` are not built yet and stop with an error.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block, with the reason for each size beside the device |
| `rtl/` | `ramtof_ctrl`, the conversion control in SystemVerilog |
| `benches/` | command benches (Python around ngspice decks), the d_cosim wrapper and the logic workload |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurement code, with their inputs in `tests/cases/` |
| `doc/` | the design review table and the notes on design failures |

## CPU cost

Every ngspice run uses one thread. CI runs all benches through `signoff run`, which holds all of CI to 200 CPU-minutes so that a 2-core machine finishes inside 120 minutes.

CPU_TABLE
