# Pulse generator sized for matching

The sensitivity table (see the note on fine sensitivity) showed that the NMOS of the starved delay in `ramtof_pulse_gen` (XM4, W=0.42 L=0.15, about 55 mV of threshold sigma in this kit) alone gave a skew_0 sigma of about 41 ps at ss_1v62_m40. It starts the fall of the delay node, and the pulse ends when that slow node crosses the NAND threshold.

The pulse width also decides how hard the injection pulls PH0 and how strongly the ring locks, and the balance moves between corners. With the first generator the pulse was 219, 175 and 132 ps at ss_1v62_m40, tt_1v80_25 and ff_1v98_105. At ff_1v98_105 the main ring did not settle within the bench at all. Its PH0 kept moving by 3.6 ps a cycle at 77 ns, towards a point about 745 ps before REF, so the fine bench gives no figure there.

Each attempt below was measured in the fine bench with no mismatch (`signoff sim signoff/ramtof.toml fine --corner CORNER --samples 0`, schematic). Pulse widths for the sweeps of XM2 came from a scratch deck of the generator alone with the bias cell, loaded by one injector, which reproduces the bench's pulse within 3 ps.

| Attempt | Change | ss_1v62_m40 | tt_1v80_25 | ff_1v98_105 |
|---|---|---|---|---|
| 0 | first generator, injected run to 72 ns (ss) or 80 ns | pulse 219 ps, skew_0 -31.7 ps, DNL 0.133 | 175 ps, -23.3 ps, 0.084 | 132 ps, no figure (drift 13.8 ps) |
| 1 | every NAND and driver device longer, XM4 W=2 L=0.5, latch NMOS L=0.3 | pulse 1043 ps, DNL 0.74, ring current 0.209 mA against 0.182 mA | | no figure |
| 2 | XM4 W=2 L=0.5, XM2 W=4.4 | 210 ps, -4.8 ps, no figure (drift 4.4 ps by 80 ns) | | 168 ps, -29.3 ps, drift 1.9 ps by 80 ns |
| 3 | XM4 W=2 L=0.5, XM2 W=4.2, injected run to 96 ns | 238 ps, -19.3 ps, 0.077 | 224 ps, -56.6 ps, 0.225 | 180 ps, -39.0 ps, 0.158 |
| 4 | XM4 W=1 L=0.5, XM2 W=3.6 | | 209 ps, -49.4 ps, 0.192 | |
| 5 | attempt 4 with a W=1 L=0.25 gate load on PH0 and PH8 | 241 ps, -40.0 ps, 0.211 | 207 ps, -33.8 ps, 0.183 | |

Attempt 1 loaded the delay node with the larger NAND gates, which stretched the pulse fivefold, and the longer latch NMOS cost 15% of ring current, so both were dropped. Attempts 2 to 4 show the trade. A shorter pulse weakens the lock at ss_1v62_m40 until the ring no longer settles in 96 ns, while a longer one pulls PH0 further at tt_1v80_25. At ff_1v98_105 the ring needs a pulse of about 165 ps or more to lock near REF. The lock range at ff_1v98_105 with REF slow was 3.5% with attempt 3 and 3.0% with attempt 4 (`signoff sim signoff/ramtof.toml lockrange --corner ff_1v98_105`). Attempt 5 tried to offset the pull with extra load on the stage 1 outputs. It moved skew_0 by about 15 ps, but the same load moved PH1, PH8 and PH9 by as much, so DNL hardly improved at tt_1v80_25 and got worse at ss_1v62_m40, and it was dropped.

Attempt 4 was run with mismatch at ss_1v62_m40 (`signoff sim signoff/ramtof.toml fine --corner ss_1v62_m40`, first four samples). The pulse stayed between 236 and 257 ps, but skew_0 sat between -65 and -74 ps in every sample and dnl_lsb reached 0.31, 0.29, 0.40 and 0.34. So with the narrower XM4 the pull at ss_1v62_m40 is about -67 ps even without mismatch, against -19 ps in attempt 3, although both pulses are near 240 ps. The pulse shape and height, not its width alone, set the pull.

Attempt 3 is kept, because its worst corner without mismatch (0.225 LSB at tt_1v80_25) is better than that of attempt 4 (about 0.28 LSB at ss_1v62_m40), and it leaves 3.5% of lock range with REF slow at ff_1v98_105. XM4 now has about 4.3 mV of threshold sigma against 55 mV, which is expected to give about 3 ps of skew_0 sigma if its sensitivity stays near 0.75 ps/mV (not measured again). The delay starve XM2 grows from W=2.8 to W=4.2 (L=1.25), which adds 1.75 um2 of gate on NB in each ring, about 15 fF, or 30 fF for both rings, to roughly 2.8 pF of NB gate in all (oxide only, 8.3 fF/um2). PB is unchanged.

## Attempt 3 with mismatch

The first five mismatch samples of attempt 3 were run at the two outer corners (`signoff sim signoff/ramtof.toml fine --corner CORNER --samples 5`, schematic).

| Sample | ss_1v62_m40 e | ss_1v62_m40 skew_0 | ss_1v62_m40 dnl_lsb | ff_1v98_105 e | ff_1v98_105 skew_0 | ff_1v98_105 dnl_lsb |
|---|---|---|---|---|---|---|
| 1 | -0.44% | -28.6 ps | 0.144 | +0.10% | -40.0 ps | none, drift 1.06 ps |
| 2 | -0.18% | -28.2 ps | 0.129 | -0.61% | -45.6 ps | 0.260 |
| 3 | -1.09% | -35.2 ps | 0.237 | -0.81% | -62.4 ps | 0.342 |
| 4 | +1.13% | -43.3 ps | 0.239 | +1.32% | -21.2 ps | none, drift 1.35 ps |
| 5 | -0.37% | -16.2 ps | 0.094 | -0.25% | -35.1 ps | 0.157 |

At ss_1v62_m40 every sample now locks within 0.18 ps and the worst is 0.239 LSB, against 0.34 LSB before. The pulse spread is down to 225 to 256 ps (sigma 11 ps). At ff_1v98_105 the remaining spread follows e. A main ring 0.8% slow pulls PH0 to -62 ps (0.342 LSB), and a main ring 1.3% fast sits on the weak side of the lock, where PH0 still moves by more than 1 ps over the last four cycles at 96 ns, so the sample gives no figure. e spans -1.09% to +1.32% here, as the sensitivity note predicts (sigma about 0.8%), and fine_dnl is not met until e is brought near its 0.5% budget.

At tt_1v80_25 (`signoff sim signoff/ramtof.toml fine --corner tt_1v80_25 --samples 5`, schematic) the five samples gave 0.264, 0.281, no figure, 0.293 and 0.192 LSB, with skew_0 between -48 and -63 ps, so the longer pulse costs more at tt_1v80_25 than the first generator did (0.084 LSB without mismatch). Sample 3 (e = -0.88%) gave no figure because its replica ran at 3995.8 ps in the injected run after the search had ended within 1 ps of 4 ns, so the bias lines still moved by 0.1% between the search window (54 to 62 ns) and the injected window (77 to 93 ns).
