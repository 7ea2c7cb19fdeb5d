# Prescaler divide-by-2 stuck at ff_hot

The first cut divided correctly at tt, ss_hot and ss_cold, but at ff_hot divclk stayed low. The 4/5 core still counted, so the fault was in the divide-by-2 and the mc hold latch, which are clocked straight from qb and qa at CML levels.

Those latches used the same nfet_01v8_lvt clock pair as the core latches. With the clock at the data levels the clock pair works as a switch, and the off device only sees about 0.4 V less gate drive than the on device. At ff_hot the low-Vt device still conducts a large part of the tail current with that drive, so the latch neither tracks cleanly nor holds.

The clock pair of these latches (prescaler_latch_direct) is now standard nfet_01v8, whose higher threshold keeps the off side off. The lower pair of the AND gates was standard Vt from the start for the same reason. With the change the divide-by-2 toggles at every corner.
