# Step control of the whole-macro runs

ngspice drops trtol from 7 to 1 in any deck with XSPICE devices, so every whole-macro run (d_cosim logic) took about twice the steps of a pure-analog deck, and its replica ran 0.15% slower than in the replica search, which has no XSPICE devices. At tt_1v80_25 the replica at the searched VCTRL (0.82484 V) ran at 4.0063 ns with trtol 1 and 4.0004 ns with trtol 7, both at the 50 ps cap, and at 3.9983 ns with either at a 5 ps cap (loop-only decks, schematic).

`set xtrtol=7` in the run folder's `.spiceinit` keeps trtol at 7 in the mixed decks. That alone, at the 50 ps cap, made the replica loop ring. In a 420 ns copy of the tt_1v80_25 macro deck the replica's phase against REF swung by about ±0.2 ns at 5 to 6 MHz and never settled, so LOCK toggled and READY never rose, and trtol 2 did the same. With trtol 1 at 50 ps, and with trtol 7 at a 20 ps cap, the phase settled smoothly from 0.5 ns to under 0.05 ns in 250 ns, and the two runs agree within about 70 ps of phase. The ringing is an artefact of coarse steps through the pump pulses, not of the loop.

A run with trtol 1 at a 10 ps cap served as the reference. At 160 and 300 ns it put the phase at 0.416 and 0.301 ns. trtol 7 gave 0.457 and 0.305 ns at a 30 ps cap and 0.453 and 0.273 ns at a 20 ps cap, while trtol 1 at 50 ps gave 0.504 and 0.338 ns. The whole-macro runs and the replica search therefore use trtol 7 with a 30 ps cap. The 420 ns window took 473 CPU-seconds this way, against 590 at a 20 ps cap.
