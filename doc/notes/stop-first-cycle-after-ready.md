# Wrong code for a stop in the first REF cycle after READY

In the wake bench at tt_1v80_25 (`signoff sim signoff/ramtof.toml wake --corner tt_1v80_25`, schematic) READY rose at 462.07 ns and a stop came 1.1 ns later, 4.5 LSB after the epoch. Its code was 21 instead of 4 or 5, 16 LSB high, and every later code was right.

A fine code below 6 takes counter B's count plus one, because B is clocked half a cycle after A. In the first cycle after READY neither counter has started. READY is retimed on the REF falling edge 2 ns after the epoch, A counts from the CK0 edge after that, and B from the CK8 edge after A's flag. The stop therefore took B's cleared count plus one.

ARM now rises two REF cycles after READY, when both counters run, so a stop in those 8 ns is ignored like any stop before READY. The macro bench judges its sweep from the first stop 12 ns after READY, which lies beyond ARM at every corner.
