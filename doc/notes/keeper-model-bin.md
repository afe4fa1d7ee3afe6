# Keeper enable device fails the model check at ss

The hold keeper's enable device was first drawn as pfet_01v8_hvt with W/L 0.42/0.5. At ss_1v62_m40 ngspice stops on that bin with a fatal BSIM4 parameter check (negative Dsub and Pclm), so every deck that holds ramtof_filter failed at that corner (loop bench at ss_1v62_m40, replica period run). The device is now 0.42/1, which passes at all three corners. A pfet_01v8 of 0.42/20 fails the same check at ss, so check odd geometries at ss before using them.
