# Error model: what its block runs leave out

The `model` bench takes the 16 crossing times from the fine bench's two-core run at the searched replica bias, and compares them with a short window of the whole analog macro. Four limits of those runs were found while the bench was built. Figures are from the model bench at each corner (`signoff sim`, schematic, on the tree of commit c019ea3) unless named otherwise.

## VCTRL held, not tracking, in the window

The window holds TRACK low, so VCTRL stays at the searched value while the main ring locks. With the loop closed, the replica is still in its acquisition tail 100 ns after release, and 10 ps of crossing needs the frequency within about 0.03%. The held filter is still kicked when both rings start: VCTRL falls by about 6 mV and comes back to 0.09 mV below the searched value at tt_1v80_25, where the replica then runs at 4001.6 ps against 4000.4 ps in the search. That offset and the macro's other loads take 5 to 7 ps of the 10 ps crossing budget (5.1, 6.9 and 5.5 ps at tt_1v80_25, ss_1v62_m40 and ff_1v98_105). The reference spur of the closed loop is not in the comparison.

## Sampling instant after the clock edge

The model first placed the sampling instant at the 50% crossing of the samplers' clock (SCK) in the window. That put its capture margin at ss_1v62_m40 at 0.60 ns, while the macro bench's 64 stops gave 0.47 ns (CI run on commit ddfb20e, schematic), so the model missed about 0.13 ns of the counter alignment at the slow corner. A StrongARM decides after its clock's midpoint, and later at the slow corner. The bench now finds the instant by bisection on the stop receiver and the sampler array with their real loads: 79, 124 and 45 ps after SCK at tt_1v80_25, ss_1v62_m40 and ff_1v98_105 (CI run on commit be623fb, 20 ps steps; 5 ps steps gave 2 ps less at tt_1v80_25), with the model's capture margin at ss_1v62_m40 at 0.50 ns, 24 ps above the macro's sampled minimum.

Those runs drove the sixteen phase nodes from ramps through 50 ohm, so the samplers' kickback met an ideal source where the ring has a starved stage's output. Eight ring stages at the core's bias now drive the nodes, each node loaded as in the core (the next stage's inputs, the pick-off's input device, 5 fF of wire), the stages' inputs are ramped at the ring's slope, and the instant is taken from the nodes' own crossing. The instant moved later by 11, 14 and 4 ps: 90, 138 and 50 ps after SCK, 403, 589 and 324 ps after STOP, and the model's capture margin became 0.93, 0.48 and 0.85 ns, 11 ps above the macro's sampled minimum at ss_1v62_m40 (model bench by `signoff sim` at each corner on the tree of commit 7c93798, schematic). The bench costs about 0.5 CPU-minutes more at each corner.

The macro bench's offset row cannot check this instant closely. Its stops step by half an LSB, so the mean of the floor in each code takes only two values, and the reported offset can lie up to 0.25 LSB from the converter's true offset before INL is counted.

## Stage jitter without the bias lines

The stage's noise is taken from `.noise` of one ring stage at its crossing, with the operating point search started from equal outputs (`.nodeset`), so that it ends at the crossing and not in a latched state (without it, PH2 sat at 1.80 V and PH10 at 0.37 V at tt_1v80_25). A first cut tied the outputs together through an ideal 1 H inductor instead. The `.nodeset` form gives the same integrated noise within 0.01% at ss_1v62_m40 and puts no ideal part between the stages. PB and NB come from `ramtof_bias` at the searched VCTRL, but they move both halves of the stage alike, so their noise cancels in the differential output: 1 uF on both lines changed the differential noise by about 5e-7. The delay modulation that bias-line noise causes in a running ring is therefore not in the estimate. A single-ended estimate gives 238 fs per stage at tt_1v80_25 against 194 fs from the differential one. Either is far below the 72 ps of quantization, so precision does not depend on it.

## A fault the crossings cannot see

Two planted slips were tried before the sampler copy slip (sampler 15 wired as sampler 14, 12.5 / 12.9 / 10.4 ps of crossing error against 5.1 / 6.9 / 5.5 ps clean):
- One sampler with both inputs on the same phase gave 9.9 ps at tt_1v80_25, because an unequal load on the two outputs of one stage mostly cancels in the differential crossing.
- CK0 and CK8 swapped at the main core left the INL at 0.243 against 0.232 LSB, because a coarse count wrong by one whole cycle gives every code the same number of hits. The model shows it as a capture margin of -0.99 ns and a precision of 1994 ps at tt_1v80_25, and precision is a stretch row. The model's capture margin is therefore held to 0.4 ns by a row of the project's own (`capture_margin`), the margin that the coarse select is planned for, here with Liberty clock-to-output and no routed delays.
