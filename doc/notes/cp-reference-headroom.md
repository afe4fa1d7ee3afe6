# Charge pump reference out of headroom at ss_1v62_m40

The pump current is set by a threshold-referenced core (Vgs of a reference device across a res_high_po resistor). The first version used nfet_01v8 devices at 5 uA with a pfet_01v8 mirror diode above the source follower. At ss_1v62_m40 the diode alone takes about 1.2 V, which left the follower in triode with 2 mV across it, and the core settled in a wrong state with the reference device's drain at VDD and the pump currents 30% apart (scratch run of ramtof_cp at ss_1v62_m40, follower drain 0.444 V, source 0.442 V).

A three-branch version with an extra inverting stage avoided the stack but rang at about 16 MHz and needed several picofarads at the resistor node to settle, which made its start-up far too slow.

The fix keeps the follower core but runs it at 1 uA with nfet_01v8_lvt devices (W/L of 20/1 and 20/0.5) and a pfet_01v8 diode of W/L 40. The follower now keeps about 50 mV across it at ss_1v62_m40, and the pump current is 18 to 20 uA at all three corners.
