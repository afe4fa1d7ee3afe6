# Lock range measured by stepping REF

The lock-range bench used to run two fixed cases, REF 3% slow and 3% fast, and judged the spread of the PH0 delay over the last cycles. It could not tell how much range was left, and its RUN came from a source 0.3 ns after REF and its VCTRL from a source straight onto the bias cell.

The bench now works as follows:

- The replica search is the one of the fine bench (secant on frequency to 1 ps of 4 ns, measured after 54 ns), with VCTRL fed through `ramtof_filter`.
- RUN of the main ring comes from a kit flip-flop (sky130_fd_sc_hd__dfrtp_1) clocked by REF through a kit buffer (buf_1), and drives the ring through buf_2 into 10 fF, as the logic releases RUNM. It rises 350 ps after REF at ff_1v98_105 (run_after_ref_ps).
- REF runs 12 cycles at 4 ns and then steps its frequency by 0.5% every 5 cycles, up to 4%, in one run for each direction. The replica is stopped in these runs.
- A step holds when the PH0 delay moves by less than 5 ps over its last two cycles and PH0 rises within 1 ns of REF. The range on each side is the last step before the first one that does not hold (range_slow_pct, range_fast_pct), and lock_range_ok is 1 only if both reach 3%.

At ff_1v98_105 (`signoff sim signoff/ramtof.toml lockrange --corner ff_1v98_105`, schematic) the two sides differ widely. With REF fast the ring holds every step to 4% with PH0 within a few ps of 125 ps after REF. With REF slow PH0 moves earlier by about 50 ps per percent and then slips.

| Pulse generator | range_slow_pct | range_fast_pct | PH0 after REF at 3% slow |
|---|---|---|---|
| first (pulse 132 ps in the fine bench) | 2.5 | 4 | slipping, -108 ps |
| XM4 W=2 L=0.5, XM2 W=4.2 (180 ps, as built) | 3.5 | 4 | 16.9 ps |
| XM4 W=1 L=0.5, XM2 W=3.6 (167 ps) | 3.0 | 4 | -0.9 ps |

So the ring that holds lock on the slow side is the one that the generator pulls hardest, and the slow side at ff_1v98_105 keeps only 0.5% of margin with the generator as built.

With the generator as built the bench gives these figures at every corner (`signoff sim signoff/ramtof.toml lockrange --corner CORNER`, schematic, no mismatch):

| Corner | RUN after REF | range_slow_pct | range_fast_pct | PH0 after REF at 3% slow | PH0 after REF at 3% fast |
|---|---|---|---|---|---|
| tt_1v80_25 | 441 ps | 4.0 | 4.0 | 61 ps | 155 ps |
| ss_1v62_m40 | 725 ps | 3.0 | 4.0 | 108 ps | 288 ps |
| ff_1v98_105 | 350 ps | 3.5 | 4.0 | 17 ps | 122 ps |

Every corner holds 3% both ways in the wanted polarity, so lock_range_ok is 1. The slow side has no margin at ss_1v62_m40, where the 3.5% step moved PH0 by 6 ps over two cycles. These runs have no mismatch, and the fine bench shows that e of about 1% (sigma 0.8%) moves the lock by as much as the margin, so a mismatch run of this bench would be needed before the range can be called held.
