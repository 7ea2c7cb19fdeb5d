# Icp spread from the bias mirrors

With mismatch on, Icp spreads by 4.2 to 5.4% (one sigma) across the corners. Runs of each part alone show 3.4% from the bias output and 1.7% from the pump reference. Most of the bias part comes from the 6 um2 pfet mirror devices (xpres against xpcp).

We tried every bias pfet at 1 um length with twice the width (four times the area). That moved the gate_p pole down, so the sense capacitor had to grow to 10 pF to keep 60 degrees, and the bias then took 290 to 400 ns to settle after enable. That would use the whole start-up budget of the PLL. We went back to the 0.5 um mirrors and accept the Icp spread for now.

A second try lengthened only xpres and xpcp to 1 um (24 um). The 0.5 um outputs then ran far high (ivco at 64 to 89 uA instead of 50 uA over the corners), because the short and long devices do not track in threshold. Mirror devices that must keep a ratio need the same length, so this was reverted as well.
