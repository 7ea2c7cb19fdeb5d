# Hold leakage

With hold low, the first vhold leaked 290 nA from vctrl at ff_hot. The divider tap (mid) floats when both divider switches are off, and it drifted to a level where the transmission gates conducted. We then parked the tap at vdd with a small pfet, and the leakage rose to 1.6 uA. The pfet halves of the gates then sit at Vgs = 0 with up to 1.5 V across them, and a 0.15 um pfet_01v8 leaks about 30 nA/um at ff_hot in that state.

We kept the parked tap, so the lvt nfets see Vgs = -Vctrl, and made the gate pfets 0.5 um long, which leaks 2 pA/um in the same state. The leakage is now below 0.1 nA at every corner. The pfets add little conductance at mid-rail anyway, because at 1.62 V their Vsg is below the threshold.
