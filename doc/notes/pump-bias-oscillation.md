# Bias core oscillation

The bias core sets 25 uA as Vgs(xnref) over a res_high_po. The classic two-branch form does not fit at 1.62 V with a 1 V pfet threshold, so the core has a third branch (xnloop into the pfet diode). Our first version had a 2 pF Miller cap across xnref and an inverter start-up that watched the ref node. After enable it never settled. It ran as a relaxation oscillator at about 20 MHz, with the output currents swinging from about 4 to 40 uA.

There were two causes. The loop gain is about 1000 and the loop has three poles (ref, sense and gate_p, which carries every mirror gate). Also, ref settles at 0.65 V, close to the threshold of the start-up inverter, so the start-up fired again on every dip. We moved the dominant pole to the sense node (6 pF, crossover near 12 MHz, 68 degrees at tt) and shortened the pfet mirrors to 0.5 um to speed up the gate_p pole. The start-up now watches a pfet copy of the core current (detect), which is either clearly low or clearly high, and while it is low it lifts the sense node. Every output now settles within 1% about 90 ns after en rises.
