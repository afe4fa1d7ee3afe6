# Sampler offset from the kit's short-channel mismatch

The first sampler used an nfet_01v8 input pair of W=1 L=0.15 and gave an input-referred offset sigma of 39 mV over 20 mismatch instances at tt_1v80_25, about 4 ps at the ring's crossing slope. The kit's mismatch model for nfet_01v8 at L=0.15 is about 2.4 times the area law (a diode-connected W=1 L=0.15 device spreads 20.6 mV in Vgs, against 8.7 mV from 3.36 mV um), so the pair area alone could not be read off the plan's coefficient.

The pair is now nfet_01v8_lvt W=1 L=0.15, which spreads 12.9 mV a device and gives 20.8 mV of sampler offset sigma with the same gate area, so the kickback stays near 1 fC. A W=2 L=0.3 regular pair reached 11.8 mV but doubled the kick to about 68 mV on a floating 30 fF node, and was dropped. The offset was measured by a successive-approximation search, nine short transients over 20 instances at once.
