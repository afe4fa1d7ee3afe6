# Logic power counted without its clock nets and from a diluted workload

The power bench took the logic's power from OpenSTA on the synthesised netlist, with the activity of an RTL run of the workload. Two faults hid part of it.

OpenSTA counts no switching on a net that a port drives, and every clock of the logic enters through a port. The clock pins of about 90 flip-flops at 250 MHz were therefore left out. The power netlist now drives every load of each clock port (REF, CK0, CK8, CKR, SCKL) through one kit clock buffer sized by fanout, and loads the buffered net with 2 fF of wire per sink. A routed tree has more stages, so this stays an estimate until the routed netlist exists.

The RTL run annotated only the 44 ports, and OpenSTA guessed the activity of every inner net by propagation. With the buffered clocks this guess gave 1.42 mW at tt_1v80_25. The workload now runs on the gate netlist in Icarus with the kit's cell models (300 ps flop delay, so no clock race decides a value), and every one of the 1,666 pins is annotated from that run. The bench fails when more than 2% of the pins are not.

The workload's last delay was negative (1000000 - 997000 - 5000 ps). Icarus took it as an unsigned number, so the dump window ran for 4.3 ms with four stops in it, a stop rate of about 1 kS/s rather than 1 MS/s. Each stop now fills exactly one microsecond of a 4 us window.

With all three changes the ungated logic draws 1.12 mW at tt_1v80_25 (a run of `logic_power` alone on the RTL of the first build), against the 1.16 mW of the old figure.
