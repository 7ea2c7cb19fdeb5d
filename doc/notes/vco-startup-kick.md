# VCO start-up kick

The first benches started the tank with `.ic` at vdd ± 0.3 V. Because the coil shorts tank_p and tank_n to vdd at DC, this puts about 130 mA into the coil at t = 0. The first cycles then swing far beyond the steady amplitude, the bank switch drains and varactor gates rectify that swing, and their high-ohmic bias nodes take 100 ns or more to recover. The results looked plausible but were wrong: Kvco read about 20% low, a band switch drain read 2.0 V, and one run at the top band failed with a timestep error.

We now kick the tank by vdd ± 30 mV, which puts roughly the steady coil current in at t = 0. The tank settles within 5 ns, and a 300 ns run at code 0 and Vctrl 0.5 V shows the frequency moving by less than 1 MHz after the 8 ns point where the bands bench starts counting.
