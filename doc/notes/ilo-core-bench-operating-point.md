# Operating point of the core tuning bench

The first tuning bench fed REF, RUN and the control voltage through 50 ohm. Its operating point did not converge (dynamic and true gmin stepping and source stepping all failed), and ngspice fell back to a transient operating point that took about 8 CPU-minutes for a 3 ns run at tt_1v80_25. In copies of the deck (operating point only, tt_1v80_25) it converged in about a second with every source direct, with only VCTRL behind 50 ohm and with only RUN behind 50 ohm. It failed with only REF behind 50 ohm, and with REF grounded but RUN and VCTRL both behind 50 ohm. REF is now tied straight to ground, as the replica's REF is in the macro, VCTRL is fed straight onto the filter's pump input as in the fine bench, and RUN goes through 50 ohm.

At ss_1v62_m40 the operating point still fails with every source direct (a copy of the deck, op only, 6 minutes), so that corner costs 4.7 CPU-minutes on the schematic and 9.7 CPU-minutes on the extracted core, against under a minute at the other two. The cause is not found yet.
