# Pump halves apart by up to 37%

The loop bench measured up and down currents of 2.31 and 1.73 uA at tt_1v80_25, 2.38 and 1.60 uA at ss_1v62_m40 and 2.24 and 1.77 uA at ff_1v98_105, with the output held at the lock voltage. A DC sweep of the output from 0.3 to 1.5 V moved either half by under 3%, so the cascodes were not the cause. Every mirror in the pump copied a reference device of twice the width of the output device (2/0.5 against 1/0.5 for the down half, 8/0.5 against 4/0.5 for the up half). The two widths fall in different bins of the kit's models, and a single nfet_01v8 of 2/0.5 carries 11% more current per micron than one of 1/0.5 at the same bias (operating-point run at tt_1v80_25). Two such ratios in the up path and one in the down path gave the 27 to 37% spread. The static phase error that this left at ff_1v98_105 is described in `lock-static-error-at-ff.md`.

Every reference and copy is now built from unit devices of the output finger's size, placed side by side as separate instances (two 1/0.5 devices for the down reference, two 4/0.5 devices for the up reference, and so on). A single device of twice the width with nf=2 would select the same bin, but nf=7 for the boost units selected a bin that fails the model's parameter check, so the units are written out.

Pump currents at the lock voltage after the change (`signoff sim signoff/ramtof.toml loop --corner CORNER`, schematic):

| Corner | Up | Down | pump_mismatch_pct | Boost up | Boost down |
|---|---|---|---|---|---|
| tt_1v80_25 | 1.947 uA | 1.945 uA | 0.15 | 14.29 uA | 14.71 uA |
| ss_1v62_m40 | 1.944 uA | 1.946 uA | 0.09 | 13.99 uA | 14.73 uA |
| ff_1v98_105 | 1.898 uA | 1.892 uA | 0.30 | 14.23 uA | 14.13 uA |

The boost units used to have three PMOS devices in series (source, UP switch and FAST enable), and their DC current at ss_1v62_m40 was 9.6 uA up against 19.6 uA down at 0.8 V. Each boost unit now has one switch, driven by a NAND of UP and FAST (and of DN and FAST), and the up boost holds 14.0 uA up to 1.2 V at ss_1v62_m40 (DC sweep of the cell).
