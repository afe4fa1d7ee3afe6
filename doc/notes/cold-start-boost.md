# Cold start too slow for the 2 uA pump

From a discharged filter the replica ring does not run, so UP stays high and the 2 uA pump charges the 25 pF filter at about 0.08 V/us. Once the ring runs, the detector's average current falls with the frequency error, so the approach is exponential with a time constant of C f_REF / (Icp Kvco), about 3.5 us at tt_1v80_25 and 8 us at ss_1v62_m40. READY came after about 10 us, against the 3 us of the specification, and the startup bench, which stopped at 1.2 us, printed no figure.

## First boost, taken out

Seven more pump fingers (16 uA in all, no cascode) were switched in by a new logic output, FAST, during acquisition.

- With FAST ending at the first REF cycle that showed LOCK and one replica step, it ended after 275 ns. LOCK reads high while the ring has no bias, and a replica that had just started to run slowly gave one step. VCTRL was 0.44 V after 3.1 us (startup bench at tt_1v80_25 with its limit raised to 3.1 us).
- With FAST ending after eight REF cycles in a row with one replica step each, VCTRL rose at 0.6 V/us as designed, and the replica reached 220 MHz after 1.45 us (a copy of the same deck with more nodes saved). The logic was still in acquisition at 2.1 us. The composed loop gain with 15 uA and the same filter has 3 to 11 degrees of phase margin at tt_1v80_25 and ff_1v98_105, because the crossover moves up to the 12 MHz bias-line pole, so the boosted loop rang around lock.
- FAST was also on after every wake from a held filter. At ff_1v98_105 the wake bench then never left acquisition in its 650 ns (`signoff sim signoff/ramtof.toml wake --corner ff_1v98_105`), where it had given READY at 480 ns without the boost.

## Gear shift on a cold start only

The boost is now a gear shift. FAST adds the seven pump fingers and switches about 5 kohm (res_high_po and a transmission gate) across the 9 kohm zero resistor, so the zero resistor drops to about a third. The bandwidth then rises by about the square root of the boost, and the composed loop gain keeps 33 to 40 degrees of phase margin (estimate from the loop bench's Kvco, pump delay and bias-line pole at each corner). The logic asserts FAST only after four REF cycles in a row without a replica step, which a running replica never gives, and ends it after sixteen REF cycles in a row with one step each, when the replica is within a few percent of REF. A wake from a held filter should therefore run without the boost. No bench logs FAST yet, so this is not shown, although the wake times in CI (292, 252 and 476 ns) stayed close to those without the gear shift (272, 216 and 492 ns).

The boost first went through the hold switch, like the main pump. At ss_1v62_m40 that small switch dropped up to 0.8 V at 16 uA, so CPOUT rose towards the pump's compliance limit and VCTRL gained only 0.43 V/us. The boost now has its own output, which goes straight to VCTRL.

Results with the gear shift (`signoff sim -j 3 signoff/ramtof.toml startup`, limit 4.5 us):

| Corner | READY after PD release | State at the end |
|---|---|---|
| tt_1v80_25 | 2.16 us | converting |
| ss_1v62_m40 | none | acquisition, VCTRL 0.80 V against 0.92 V at lock |
| ff_1v98_105 | none | main ring running from 1.6 us, LOCK low |

At ss_1v62_m40 (a copy of the deck to 2.5 us with more nodes saved) VCTRL rose at 0.43 V/us while the ring was stopped, then stalled near 0.73 V once the replica ran at 100 to 150 MHz. UP was then high for 55 to 70% of the time and DN for 15 to 25%, and the net current was about zero, so the boosted up current had fallen to about a third of the down current. The three PMOS devices in series in each up finger run out of headroom at 1.62 V and -40 C. At ff_1v98_105 the cold start reaches the main ring's release in time, and the failure is the static phase error described in the note on the lock threshold at ff. Both stay open.
