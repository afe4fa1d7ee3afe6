# Static phase error from the pump's switching charge

Once the boost had to wait for LOCK (`boost-exit-phase.md`), a cold start at ff_1v98_105 stayed in the boosted gear for more than 1 us. A run of the startup deck alone to 650 ns, with UP, DN, LOCK and CKR saved (schematic), showed the replica settled 0.25 ns ahead of REF, with VCTRL steady at 0.802 V and every cycle a 430 ps DN pulse against a 150 ps UP pulse. 0.25 ns lies outside the lock detector's 0.2 ns window, so LOCK never held.

## Cause

The replica loop alone (ramtof_loop with the lock detector, REF at 250 MHz, VCTRL started at its lock value, 300 ns, schematic) settled 0.34 ns off in the boosted gear at ff_1v98_105 and was still 0.2 to 0.3 ns off, and moving, in the slow gear at ff_1v98_105 and tt_1v80_25. The pump's DC currents matched (within 0.3%), so the error came from the charge that each switching edge moves. A pump run with the output held at the lock voltage and single 150 ps pulses (ff_1v98_105) gave:

| Pulse | Slow gear | Boosted gear |
|---|---|---|
| ideal charge, current times width | 0.36 fC | 2.9 fC |
| UP | 1.16 fC | 19.7 fC |
| DN | 0.64 fC | 8.9 fC |

Every source was switched at its drain. With the switch open, the node between source and switch rose to VDD (up) or fell to VSS (down) and was dumped onto VCTRL at the next pulse; the seven boost sources' drains swung by 0.8 V, kicked their shared gate line by 0.2 V through their gate capacitance, and went on delivering current for several nanoseconds after each pulse. The up side's wider devices and larger swing made the UP charge about twice the DN charge, and the loop balanced that with a standing DN pulse. Moving the switches to the supply side of the sources halved the boost's up charge but left the kick, and the loop settled 0.41 ns off.

## Fix

The pump steers its currents. Every source runs while the pump runs and its current goes either to the output or, through a dummy switch of the same size, to VDUM, which a unity-gain amplifier (low-threshold NMOS pair, 8 uA) holds at VCTRL. The node above each switch pair therefore stays near VCTRL. With plain complementary drive the NMOS switch still dumped most of its channel charge onto the output at turn-off, when its dummy was not yet on (DN 0.73 against UP 0.36 fC). Each dummy switch now turns off only after its output switch is on and turns on again before that switch opens (a NAND of the pulse and the pulse delayed by two gates), so the node between them always has a low-impedance side. The boost sources take PB and NB only under FAST and its switches follow the same timing, gated by FAST, so the slow gear sees no boost switching.

Replica loop alone, 300 ns, schematic, phase of CKR against REF at the end:

| Corner | Before, boosted / slow gear | After, boosted / slow gear |
|---|---|---|
| tt_1v80_25 | -0.22 ns / -0.20 ns, still moving | -5 ps / -55 ps, still in the slow gear's tail, LOCK high |
| ss_1v62_m40 | not run | -4 ps / 0.09 ns, still moving, LOCK high |
| ff_1v98_105 | -0.34 ns / -0.22 ns | -18 ps / 12 ps, LOCK high |

VDUM settles from 0 V to within 10% of VCTRL 20.6 ns after RUN at ss_1v62_m40 and stays 11.6 mV below it there (the amplifier's systematic offset), inside the 48 ns BIAS state. The pump draws about 9 uA more while it runs, the amplifier and the sources that now run between pulses (pump power 43.4 against 26.3 uW at tt_1v80_25, `signoff sim signoff/ramtof.toml loop`).
