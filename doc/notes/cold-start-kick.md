# Cold start at ss_1v62_m40: kick below the replica's start and a faster detector

At ss_1v62_m40 the cold start never reached READY within 3.2 us (`cold-start-after-matching.md`). Two things held it back, and both are now changed. The figures below are from a loop-only transient (replica loop with its release cells, the main ring in reset as a load, REF running, FAST high from 50 ns, filter discharged, schematic, 1.6 us, a scratch deck).

| Change | VCTRL at 400 ns | replica at 1.0 us | replica at 1.4 us |
|---|---|---|---|
| none | 0.27 V | stopped (VCTRL 0.61 V) | 135 MHz |
| kick, 2 um wide | 0.72 V | 191 MHz | 225 MHz |
| kick and NAND detector | 0.76 V | 230 MHz | 252 MHz |

## Kick below the replica's start

While VCTRL is below about an NMOS threshold the replica does not run, so the loop is open and the boosted pump charges the 24 pF filter at only 0.57 V/us. Under FAST, a PMOS current source in `ramtof_filter` now charges the integrating capacitor until a detector NMOS on VCTRL pulls its weak load low. The trip lies at 0.69, 0.72 and 0.65 V at tt_1v80_25, ss_1v62_m40 and ff_1v98_105 (DC sweep of the detector), below the locked VCTRL of 0.82, 0.92 and 0.80 V. The source gives 45 to 136 uA across the corners. Without FAST the detector's load is off and a pull-down holds the kick off, so it draws nothing in power-down and in the slow gear, and its L = 0.5 um device keeps leakage off the held node.

With the kick alone, VCTRL reached the trip in about 350 ns, but the loop then stalled near 0.83 V with the replica at 190 to 230 MHz.

## Detector reset at ss_1v62_m40

The detector's edge flops were NOR latches with two hvt PMOS devices in series in every pull-up. At ss_1v62_m40 a REF edge took 0.81 ns to raise UP, and the reset ended 1.05 ns after the edge (detector delay deck of the loop bench). An edge that falls inside that time is lost, so once the replica ran slower than REF the detector's average output lost most of its frequency information.

The flops are now the NAND dual of the same circuit. Every stack is NMOS, every pull-up is one hvt device, and UP and DN are driven from the latch through one inverter. REF to the end of the reset is 490, 785 and 386 ps at tt_1v80_25, ss_1v62_m40 and ff_1v98_105 (loop bench), against 624, 1060 and 464 ps before. The reset pulse itself is longer (244 to 369 ps), because the coincidence now passes an inverter and two NAND gates before it reaches the latches, and it must outlast the master latch's own four gates. The slow gear's phase margin stayed within 1 degree of its old value at every corner (49.3, 50.0 and 46.5 degrees). The boosted gear's crossover rose with the detector's gain, and its margin fell to 20.8, 21.9 and 19.9 degrees, which the loop-stability row already lists.
