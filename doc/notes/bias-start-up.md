# Rings stall after RUN because the bias is not up

The rings did not start when RUN rose at the end of the 48 ns wake hold. In a scratch run of the wake sequence at tt_1v80_25 (ramtof_loop with EN at 14 ns and RUN at 62.15 ns, a second ramtof_ilo injected from REF and released at 82.15 ns, both on the loop's PB and NB, VCTRL started at 0.83 V), PB had only fallen to 0.82 V of its 0.63 V operating value when RUN rose, and NB was still at 0.02 V. The replica's first oscillating CK0 edge came 37 ns after RUN and the main ring's 17 ns after its own release, both set by NB creeping up. PB slews on the converter current alone into about 7 pF of starve gate, which is largest just before PB reaches its final value because the idle starve devices are in triode, and the NB branch gets no current until PB is nearly there. The stalls of both rings seen in the whole-macro run are the same effect.

The same rings released with the bias already settled (EN high from the start) begin to oscillate within about 0.3 ns of RUN at all three corners, and releasing the second ring does not stop the first. The ring stage was therefore left as it is.

The bias cell now has a start-up pull-down on PB. An inverter with a weak, long PMOS watches NB and turns on an NMOS from PB to the converter's EN switch while NB is below about 0.5 V. When EN rises, PB is pulled down at once, NB follows through the NMOS reference branch and the pull-down releases itself. PB and NB overshoot and settle back through their diodes, which are strongly on on that side. The operating NB is 0.84 to 0.91 V at the three corners, so the pull-down stays off in normal operation.

Results of the same wake sequence with VCTRL held at each corner's lock value (hold switch open), so that the loop's own transient does not mix in:

| Corner | PH0 - PH8 resolved after RUN (replica, main) | First CK0 rise after RUN (replica, main) | Replica period in the 10 ns before the main release, and largest in the 18 ns after | Main ring PH0 after REF, locked |
|---|---|---|---|---|
| tt_1v80_25 | 0.32 ns, 0.36 ns | 3.99 ns, 4.20 ns | 3.85 to 3.90 ns, then 3.99 ns | 157 ps |
| ss_1v62_m40 | 0.17 ns, 0.17 ns | 4.21 ns, 4.36 ns | 3.95 to 4.00 ns, then 4.02 ns | 231 ps |
| ff_1v98_105 | 0.38 ns, 0.39 ns | 3.85 ns, 4.11 ns | 3.80 to 3.90 ns, then 4.02 ns | 132 ps |

The replica period is still rising toward 4 ns from its own release when the main ring is released, and it keeps that trend, so the main release adds a few percent at most. The first CK0 rise comes one ring period after RUN, because the pick-off output rises at RUN itself and the first falling edge follows half a period later. With the loop closed the replica still starts at once, but at ff_1v98_105 its period then stretches to as much as 4.6 ns over the next 20 ns. That comes from VCTRL, which drops by about 0.16 V at that corner when the detector is released (see below), not from the bias lines.

Note that with VCTRL near 0 V (a discharged filter) the converter carries no current, so NB decays slowly after the pull-down releases and the pull-down fires again about every 100 ns. The ring does not oscillate at a VCTRL of 0.5 V or below at tt_1v80_25, so on a cold start the pump must first raise VCTRL that far.

The pick-off output CK0 rises within about 0.2 ns of RUN, because both pick-off nodes are held high in reset and one of them falls at release. RUN is released just after a REF edge, so the detector sees this CKR edge first and pumps down for most of a REF period. VCTRL fell from 0.78 to 0.62 V at ff_1v98_105 and from 0.82 to 0.78 V at tt_1v80_25 in the closed-loop runs of the same sequence.
