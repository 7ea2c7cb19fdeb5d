# VCO varactor Q

The first cut used cap_var_lvt fingers of w=10 l=0.5. The tank then swung only 0.4 V single-ended at 3.7 mA, about half of what the coil's parallel resistance predicts.

An AC run of one finger at 2.4 GHz showed the cause. The model's series resistance (poly plus n-well, with a bump near the C-V transition) gives a Q of 2.5 to 4 at w=10 l=0.5 through the transition and into accumulation, so the varactors dominated the tank loss.

We moved to w=2 l=0.18 fingers (m=205 a side), which have a Q of 13 to 20 over the same range. The price is a lower Cmax/Cmin (about 2.4 instead of 7), because the fixed fringe capacitance of each finger weighs more, and this is part of why the load on vctrl is larger than planned.
