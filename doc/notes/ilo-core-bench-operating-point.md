# Operating point of the core tuning bench

The first tuning bench fed REF, RUN and the control voltage through 50 ohm. Its operating point did not converge (dynamic and true gmin stepping and source stepping all failed), and ngspice fell back to a transient operating point that took about 8 CPU-minutes for a 3 ns run at tt_1v80_25. In copies of the deck (operating point only, tt_1v80_25) it converged in about a second with every source direct, with only VCTRL behind 50 ohm and with only RUN behind 50 ohm. It failed with only REF behind 50 ohm, and with REF grounded but RUN and VCTRL both behind 50 ohm. REF is now tied straight to ground, as the replica's REF is in the macro, VCTRL is fed straight onto the filter's pump input as in the fine bench, and RUN goes through 50 ohm.

At ss_1v62_m40 the operating point still failed with every source direct, so that corner cost 4.7 CPU-minutes on the schematic and 9.7 CPU-minutes on the extracted core, against under a minute at the other two.

The cause is the ring itself. With RUN low, every stage's reset device holds OUTN high, and stage 1, whose inputs disagree, is meant to keep the one inconsistent state. At ss_1v62_m40 the reset device of stage 1 loses to its pull-down: the transient operating point ends with PH0 at 1.62 V and PH8 at 0.34 V, so no DC state holds all 16 phases and Newton has no clean solution to find. Copies of the schematic deck at that corner, each run to the end of the operating point, showed this:

| Deck change | Operating point |
|---|---|
| `.options klu rshunt=1e12`, as in the whole-macro decks | every stepping method fails, 3.8 CPU-minutes |
| `.options rshunt=1e9` | every stepping method fails |
| `.nodeset` of the 16 phases to the reset state | every stepping method fails |
| `.ic` of the 16 phases to the reset state | converges in about 1 s |

The bench now pins the phases with `.ic` (PH0 to PH7 at 0 V, PH8 to PH15 at VDD). The pins hold only during the operating point, so the ring settles freely for the 1.3 ns before RUN rises. On the drawn core `signoff run -j 2 signoff/ramtof_ilo.toml` records 18.9, 19.1 and 20.9 CPU-seconds for the bench at tt_1v80_25, ss_1v62_m40 and ff_1v98_105.

Whether stage 1 should hold OUTN high at ss_1v62_m40 is a question for the ring stage's sizes. The period measured here does not depend on it, because the ring has run for 15 ns before the measuring window.

