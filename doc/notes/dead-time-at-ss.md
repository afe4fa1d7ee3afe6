# Dead time at ss_1v62_m40 with the routed logic

The macro bench sends 64 stops 16.125 ns apart, which assumes the dead time of at most 16 ns (four REF cycles) that the plan sets. With the routed logic delays in the whole-macro run, 4 of the 64 stops at ss_1v62_m40 found ARM still low and were not converted (CI run on commit 7f1f663, schematic). Every code that did come was right, with 0.75 LSB of error after the corner's offset. The lost stops are those whose stop toggle changes just after a REF edge has sampled it, because the stops drift by 125 ps a stop against REF.

## Cause

After a stop the handshake needs the toggle's two synchroniser flops and the copy, so ARM rises on the third REF edge after the toggle is first sampled. With the routed delays at the slow corner, that adds up as follows in the worst REF phase.

| Step | Time after STOP |
|---|---|
| SCKL at the logic's pin | 0.67 ns |
| stop_toggle changes (SCKL tree 0.77 ns, clock-to-output 0.86 ns) | 2.3 ns |
| first REF edge that takes it, in the worst phase | up to 6.3 ns |
| toggle_copy changes two REF edges later | up to 14.3 ns |
| ARM high at its pin (2.65 ns from REF, tree included) | up to 16.3 ns |

The whole-macro runs carry the longest routed output delay of the corner on every output (3.39 ns at ss_1v62_m40), so they lose the same stops for much the same time. Before the routed delays, the d_cosim output delay was 1.08 ns and ARM was back after about 13.8 ns.

## Fix

Not made yet. The dead time must come down, which the design review's R38 already asks for to shorten the macro run. ARM taken straight from a flop would save about 1 ns at the slow corner, and a handshake that needs one REF edge fewer would save 4 ns. The row `missing_codes` stays in `signoff/pending` until then.
