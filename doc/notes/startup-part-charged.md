# Cold start from a part-charged filter

A power-up can find the filter part charged, for example after a short supply dip. The startup bench was run once outside CI from VCTRL at 0.65 V, below the kick detector's trip at every corner, at the corner where the cold start is slowest (`RAMTOF_STARTUP_VCTRL=0.65 signoff sim signoff/ramtof.toml startup --corner ss_1v62_m40`, schematic, with the doubled bias lines and the boost that ends on LOCK).

| Start | FAST falls | READY | Replica period error after READY | Codes after READY |
|---|---|---|---|---|
| discharged filter | 1.29 us | 1.37 us | +0.056% | 3, none wrong |
| VCTRL at 0.65 V | 1.05 us | 1.13 us | +0.053% | 3, none wrong |

The start from 0.65 V runs the same sequence as a cold start. FAST rises on the count of missed replica steps at 90 ns, the kick lifts VCTRL to the detector's trip, and the boost ends on LOCK. The main ring locks in the wanted polarity in both runs, and the late-arm cases of the bench lock in it too.
