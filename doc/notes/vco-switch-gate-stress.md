# Bank switch gate stress

With the band bits driving the switch gates directly, the vco bench reported 2.00 V at ff_hot between gate and drain of the on switches. The gate sits at vdd (1.98 V) and the drain of an on switch carries a ripple of about 20 mV around ground from the bank current through its on-resistance, so the gate-drain voltage exceeds vdd whenever the ripple goes negative. Any ripple at all breaks 1.98 V at this supply.

Each bit now drives its two switch gates through a res_high_po divider (about 11 kOhm and 90 kOhm), so the gates sit at 0.9 vdd. The on-resistance rises by about 15%, the worst gate-drain voltage at ff_hot falls to 1.79 V, and the gate time constant stays under 5 ns for the largest bit. The divider takes about 18 uA from a band buffer that is high.
