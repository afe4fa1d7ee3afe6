# REF loss during acquisition

The REF-loss detector counted replica cycles in each REF phase only from the main ring's release on. If REF stopped during acquisition, DN stuck high and the pump drained VCTRL at about 80 mV/us, or 0.64 V/us under FAST. It now counts from RUN on, and skips the first two REF cycles after RUN, because the replica's pick-off gives a CKR edge within about 0.2 ns of its release.

The wake bench has a second run for this. PD is released at 6 ns with the filter held at the lock voltage, REF stops at 130 ns, during acquisition, and returns at 430 ns. At tt_1v80_25 (`signoff sim signoff/ramtof.toml wake --corner tt_1v80_25 -j 1 --out build/sim-wk-tt_1v80_25`, schematic) the logic went to power-down 2.8 ns after the last REF edge, woke again 12 ns after REF returned, entered acquisition at 490 ns and released the main ring at 638 ns. The bench prints the time from REF's return to the first code (gap_first_code_ns), the VCTRL drift over the gap and the replica period after READY.
