# Slow varactor bias

A 600 ns open-loop run of the whole netlist with the control node held showed the VCO
falling by 7 MHz/us at tt, while the oscillator alone had settled within 200 ns. vvar came
from a divider of 41 kOhm units (175 kOhm Thevenin) and carries both varactor gate networks,
about 8 pF through their 11 kOhm resistors, so its time constant was 1.4 us. The tank's start
pulls the gates and vvar down through the varactors' charge, and vvar then crawled back.

The divider now uses 1.2 kOhm units (80 uA, about 5 kOhm Thevenin), for a time constant near
40 ns. The loop benches also start the bias nodes from the oscillator's running state, and
hold the control and stored nodes for 200 ns before the first reference edge while the bank
drains and the prescaler's input bias recover.
