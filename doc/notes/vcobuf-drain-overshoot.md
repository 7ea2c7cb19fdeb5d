# Buffer drain overshoot

After the bank fix, the largest terminal voltage at ff_hot was 1.99 V between the drain of a buffer input device and its body on vss. The CML outputs sit at vdd when a side is off, and the input swing couples through the gate-drain capacitance and lifts the drain a little above vdd on every cycle.

Both buffer pairs now sit in an isolated p-well with the body on their own tail node, as the cross-coupled pair already did. Drain-body is then drain-source, which stays near 1.5 V. The largest terminal voltage at ff_hot is now 1.79 V, between gate and drain of an on bank switch.
