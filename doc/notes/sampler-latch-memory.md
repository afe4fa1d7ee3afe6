# Sampler decision memory through the set-reset latch

The first sampler resolved +5 mV correctly but then kept Q high for -5 mV at tt_1v80_25. The NAND set-reset latch loaded the two StrongARM outputs differently depending on the stored state, because the input device of each NAND sat at the top of its NMOS stack and its channel was connected or floating with Q. The output with more load fell later, so the previous decision was favoured by several millivolts.

Each StrongARM output now drives the NMOS at the rail end of its NAND stack, whose gate capacitance does not depend on Q. After the change, alternating +5 mV and -5 mV inputs resolve correctly at every corner.
