# Pump down mirror cascode

With a plain L = 2 um down mirror, Idn rose by about 2.7 uA (1.8%) as Vctrl went from 0.5 to 1.1 V, because the drain of xndn follows Vctrl through the triode down switch. The up side is flat, since its on switch works as a follower from 0 V and holds tail_p. The difference ran from +1.7% to -2.5% at ff_hot and used half of the 5% budget.

We added lvt cascodes on both mirror branches with their gates on ref_n, so no extra bias is needed. At 150 uA the first size (60 um) left only 0.155 V on the mirror drains, which is at the edge of saturation, and Idn still moved by 1.2%. At 150 um (1 uA/um) the drains sit near 0.2 V, tail_n can fall to about 0.3 V, and the systematic error stays within 1% at tt, ss_cold and ss_hot and within 1.3% at ff_hot.
