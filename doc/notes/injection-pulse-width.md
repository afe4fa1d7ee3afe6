# Wide injection pulse distorts the first phase step

The injector shorts the stage 1 outputs for the whole pulse. With a 337 ps pulse the differential PH0 - PH8 jumped to zero at the start of the pulse and stayed flat until its end, while stage 2 switched only after the pulse. The PH0 crossing then came 162 ps early against the other phases, and the fine bench gave dnl_lsb = 0.68 at tt_1v80_25 without mismatch (`signoff sim signoff/ramtof.toml fine --corner tt_1v80_25 --samples 0`).

The pulse is now taken straight from the starved delay node into the NAND, and the delay is starved by a third of a ring starve device. Its width sets a trade-off. At tt_1v80_25 a 90 ps pulse gave dnl_lsb = 0.08 but lost lock at -3%, a 300 ps pulse held lock at both -3% and +3% but gave dnl_lsb = 0.54, and 174 ps gave dnl_lsb = 0.09 with lock at both ends.
