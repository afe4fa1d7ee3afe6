# Ring PMOS starve out of headroom at ss_1v62_m40

The first ring used PMOS starve devices of W=16 L=1.5 (W/L about 11). At ss_1v62_m40 the pfet_01v8 threshold is about 1.11 V, and the 100 uA that a starve device needs for 250 MHz pulled its diode down to PB = 0.01 V, so no converter could sink that current. The scratch ring run with ideal diode bias at 100 uA showed it.

The starve devices are now W=40 L=0.6, which keeps the 24 um2 needed for matching at four times the W/L. PB sits near 0.3 V at ss when the ring runs at 250 MHz. The converter is a wide nfet_01v8_lvt with a small degeneration drop, so it stays saturated at that drain voltage.
