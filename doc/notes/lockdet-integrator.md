# Lock detector integrator offsets

The lock detector discharges a MIM node with a copy of the ring's NMOS starve current while exactly one of UP and DN is high, and samples it on REF falling. With the starve device next to the integrator node, the node lost about 0.6 V at zero phase error, because the starve device's large gate-source capacitance on the switch side was recharged from the node after every pulse. With the starve device at the rail and small switches above it, the zero-error loss is about 0.2 V at tt_1v80_25, from the short XOR overlap when UP and DN move together.

The integrator now uses one full ring starve device (8/1.25) and 1 um switches. The zero-error loss grows with the switch width, to about 0.5 V at tt_1v80_25 with 2 um switches against 0.2 V with 1 um, so keep the switches narrow. The trip stage that replaced the hvt inverter is described in `lockdet-ss-trip.md`.
