# Held loop still drifting when Vlock is read

The settle bench first read Vlock from a whole-netlist run held open for 230 ns, started from
the oscillator's running state. The check that the held frequency moves by less than 20 kHz a
period stopped it at every try: the frequency fell for about 150 ns and then rose again by 38
to 71 kHz a period at tt. The whole netlist also ran 4 to 7 MHz below the oscillator alone at
the same control voltage (Vlock 22 to 36 mV higher in CI). We held it open for 450 ns, and
600 ns when that was not enough.

There were two causes, both in the bench.

The offset came from the oscillator runs' loads. The top level puts 10 fF of wire on each tank
node, 15 fF on each prescaler input and the filter's Cp, pump and OTA on the control node, and
the oscillator runs had none of them. With the same loads in the oscillator runs, the
oscillator alone gives 2439.07 MHz at 0.8723 V where the whole netlist settled at 2439.11 MHz
(tt, band 7).

The drift came from the start. The loop runs started the varactor gates and the bank switch
drains at their means from the oscillator alone, but these nodes carry the tank's swing on
nonlinear capacitance. Started at their means, their means move by up to 80 mV as soon as the
tank swings (gate_hp 1.243 V against 1.320 V settled), and they come back through the bias
resistors over 150 ns. The frequency started 6.7 MHz high. Two short restarts of the
oscillator alone, each moving every node's start by what its mean missed in the first 10 ns,
take most of that out: the whole netlist held open at tt now starts 0.55 MHz off, is within
30 kHz after 120 ns and settles 25 kHz from the oscillator alone. The held run is now 300 ns,
with a 500 ns retry.

The open run has since been dropped to cut the bench's preparation. Vlock comes from the
oscillator alone, within 0.1 MHz of the channel, and counts only once the oscillator's
frequency moves by less than 20 kHz over its last four reference periods. The settle bench
checks its start against the loop's own locked value, the stored node's mean over the last
0.5 us of the run, and prints how far Vlock was from it (`vlock_error_mv`).
