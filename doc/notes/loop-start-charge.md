# Control node kicked by the tank start

The first settle runs started the oscillator from a 60 mV kick with the control node and Cz
set by `.ic`. Within 5 ns of t = 0 the control node jumped by up to 150 mV, then relaxed into
Cz through Rz over about 100 ns, and the frequency drifted by several MHz with it. Vlock read
from such runs scattered by tens of mV, and the 60 mV start could not be set.

The cause is the varactors. Their mean charge at full swing differs from their charge at rest,
because the C-V curve is not linear, so the charge difference flows out of the wells (the
control node) while the tank amplitude builds up. The slow bias nodes of the varactor gates
and the bank switches add a second drift of about 2 MHz over 150 ns.

We now start every loop run from the oscillator's running state, taken from a 250 ns run of
the oscillator, its buffer and the bias alone, and hold the control node and Cz from the
bench until the logic releases the pump. Vlock runs hold the control node
through 1 kOhm for the whole run, which leaves the ripple at twice the VCO frequency in place.
