# Bias lines settle slowly after the rings start

When RUN releases the rings, the starve gates change from triode to saturation and their channel charge moves onto PB and NB. The lines then settle back through the diodes. With the NB branch at a quarter of a ring starve, the replica period drifted by about 3% over the first 50 ns at tt_1v80_25 (scratch free-running run at VCTRL = 0.78 V, 4300 ps rising to 4440 ps). The same run with ideal PB and NB sources showed no drift. A replica search that measured early and a locked run that measured late then disagreed by 1.1% in replica period.

The NB branch now runs at the full ring starve density, which raises the NB line pole to about 11 MHz at tt. The residual settling is the same in every run at the same bias, so the fine and lock-range benches measure every run in the same window, 32 ns to 48 ns after the start.
