# Charge sharing before the first compared edge

The logic releases the counters and the phase detector on the first reference edge, so the
detector first compares on the second edge, one reference period later. With only the
capacitors holding the start, Cp shared its charge with Cz through Rz in that period
(a time constant near 30 ns), and only about a quarter of the 60 mV start was left when the
pump began.

The settle bench holds Cp and Cz together at the start voltage until the logic releases the
pump, so the two share no charge, and checks both at the second edge (57 to 63 mV from lock,
on one side). The settling time is counted from the first reference edge, which makes it 38 ns
longer than the loop's own.
