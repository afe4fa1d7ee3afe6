# Lock detector integrator offsets

The lock detector discharges a MIM node with a copy of the ring's NMOS starve current while exactly one of UP and DN is high, and samples it on REF falling. With the starve device next to the integrator node, the node lost about 0.6 V at zero phase error, because the starve device's large gate-source capacitance on the switch side was recharged from the node after every pulse. With the starve device at the rail and small switches above it, the zero-error loss is about 0.2 V at tt_1v80_25, from the short XOR overlap when UP and DN move together.

The threshold is not yet bias-tracked at ss_1v62_m40. It is 0.20 ns at tt_1v80_25 and 0.16 ns at ff_1v98_105, but about 0.30 ns at ss_1v62_m40 (with a stand-in bias whose starved stage delay is 0.29 ns there). At that corner an hvt PMOS gated by a node near mid-supply conducts under 1 uA, so the trip inverter rises too slowly for the flop, even though its static trip point is 0.44 of VDD. A long NMOS in the clear NAND was added first, to keep the clear off until the flop has sampled, and it did not change this result. An integrator that charges upward and trips an NMOS input would avoid the weak PMOS.
