# False lock at a cold start

In the first cold-start run at tt_1v80_25 (startup bench, filter discharged) the logic left its acquisition state about 20 ns after RUN, long before the filter had charged. With VCTRL at 0 V the bias cell gives no starve current, so the replica does not run, UP stays high for whole cycles, and the lock detector's integrator, which is discharged by a ring starve current, loses no charge. LOCK therefore read 1. The logic would then release the main ring while the loop was far from lock, which is the case where the main ring can settle on the wrong one of its two lock phases.

The logic now also requires the replica clock to advance exactly once in every REF cycle before it counts LOCK. It samples a toggle of the replica clock on REF falling, half a cycle away from the locked replica edge. The rerun of the startup bench stayed in acquisition while the filter charged.
