# The drawn pick-off at ss_1v62_m40

## The fault

With both rings on the extracted core, the whole macro did not lock at ss_1v62_m40. The lock bench of the drawn core (`signoff sim signoff/ramtof_ilo.toml lock --corner ss_1v62_m40` on commit e1ad4f9) starts the filter at the replica's locked VCTRL (0.959 V) and releases PD. UP stayed high, READY did not rise within the 1.2 us run, and over its last 100 ns the replica's CKR fell only to 0.98 V, so the PFD never saw a feedback edge. The core bench on the same commit (`signoff sim signoff/ramtof_ilo.toml ilo --corner ss_1v62_m40`, the ring at the top of its range) shows the cause in the pick-off: X peaks at 1.076 V and Y at 0.956 V, and CK0 and CK8 fall 78% of VDD short of a rail. At tt_1v80_25 and ff_1v98_105 the extracted pick-off swings rail to rail. The same pick-off gives the main ring's CK0 and CK8 to the counters.

## Cause

The extraction put 7.44 fF between X and Y. The two nodes switch in opposite directions, so the coupling counts about twice on each, and the W=0.7, L=0.35 PMOS loads could not lift either node within a half period at ss_1v62_m40. The coupling came from the three met4 runs between the pick-off inputs in stage 1's slice and the latch beside stage 8: at each end they ran about 25 um side by side at a 0.8 um pitch with Y in the middle, and in the latch X and Y were neighbouring tracks.

The schematic did not show it, because its estimate put the extraction's totals on X and Y (20.3 and 22.9 fF) to VSS. The models configuration simulates that schematic, and the drawn core's configuration ran only the free-running period (which measures the phases, not CK0) and the whole macro at tt_1v80_25.

## Fix

- TAIL runs between X and Y, in the latch's tracks and in the met4 runs, and the met4 runs keep a 1.6 um pitch (`layout/ramtof_ilo.py`). The extraction now gives 1.75 fF between X and Y, and 4.16 and 4.76 fF from X and Y to TAIL, which moves little.
- The latch's PMOS loads are L=0.25 instead of 0.35 (W=0.7).
- The schematic carries the three couplings as capacitors between X, Y and TAIL, and the rest of each node's wiring to VSS.

Each row below is the core redrawn and extracted on a working copy. X and Y are from the core bench at ss_1v62_m40 (VCTRL 0.5 V below VDD) and active power from the whole macro with both rings on the extracted core at tt_1v80_25 (`signoff sim signoff/ramtof_ilo.toml power_drawn`).

| Drawing and PMOS loads | X to Y | X, Y peak at ss | CK0 and CK8 short of a rail | X peak at tt | Active power |
|---|---|---|---|---|---|
| as before, 0.7/0.35 | 7.44 fF | 1.076, 0.956 V | 78% | | 2.478 mW (CI run on commit 81f94ab) |
| TAIL between, 1.6 um pitch, 0.7/0.35 | 1.75 fF | 1.333, 1.196 V | 0 | 1.550 V | 2.425 mW |
| the same, 1/0.35 | | 1.567, 1.500 V | 0 | 1.713 V | 2.442 mW |
| the same, 0.7/0.25 (adopted) | 1.75 fF | 1.533, 1.437 V | 0 | 1.709 V | 2.431 mW |

The new drawing alone makes CK0 swing, but X then reaches only 1.33 V of 1.62 V. The shorter load lifts it by 0.2 V for 6 uW, where the wider load costs 17 uW.

With mismatch, the adopted core at ss_1v62_m40 gives X peaks of 1.485 to 1.552 V over 10 samples and 1.480 to 1.561 V over 10 more with `--seed 7`, with CK0 and CK8 rail to rail in all 20.

The lock bench on the adopted core: at ss_1v62_m40 READY rises 0.364 us after PD, the three codes after it are right and the main ring is in the wanted polarity. CKR falls to -0.04 V, and the replica's period over its last 16 cycles is 0.19% short, the slow tail that doc/notes/ready-settling-at-ss.md describes. Outside CI, READY rises at 0.284 us at tt_1v80_25 and 0.256 us at ff_1v98_105 with every code right.

## Rows

The drawn core's configuration now holds two rows on this. `pickoff_swing` (core bench, every corner) asks CK0 and CK8 to come within 10% of VDD of each rail in every cycle with the ring at the top of its range. `lock_drawn` (lock bench, ss_1v62_m40 in CI) asks READY to rise from the locked filter voltage and the codes after it to be right. Both failed on commit e1ad4f9.
