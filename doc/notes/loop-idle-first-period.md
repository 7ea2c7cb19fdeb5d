# Charge sharing before the first compared edge

The logic releases the counters and the phase detector on the first reference edge, so the
detector first compares on the second edge, one reference period later. With only the
capacitors holding the start, Cp shared its charge with Cz through Rz in that period
(a time constant near 30 ns), and only about a quarter of the 60 mV start was left when the
pump began.

The settle bench holds Cp and Cz at their start voltages until 1 ns before the second edge
and checks the state at that edge (57 to 60 mV on Vctrl, under 2 mV on Vz). The settling time
is counted from the first reference edge, which makes it 38 ns longer than the loop's own.
