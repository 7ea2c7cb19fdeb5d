# Held loop still drifting when Vlock is read

The settle bench first read Vlock from a whole-netlist run held open for 230 ns, started from
the oscillator's running state. The check that the held frequency moves by less than 20 kHz a
period stopped it at every try: the frequency fell for about 150 ns and then rose again by 38
to 71 kHz a period at tt. The oscillator alone, with the same `.ic` states, is flat within
3 kHz a period from 300 ns on, and so is the oscillator with the real prescaler in place of its
76 fF stand-in.

The whole netlist also runs 4 to 7 MHz below the oscillator alone at the same control voltage
(Vlock 22 to 36 mV higher in CI), and its rise settles with about 100 ns. We now hold it open
for 450 ns and read only the periods after the last one that moved by 20 kHz or more, and run
it again for 600 ns when that is not enough (ss_hot in CI). The block behind the offset and the
drift is not found yet. The same drift is still in the offset run and the main run, which start
the loop 80 ns after t = 0, so the locked phase that the offset run measures is 0.2 to 1 ns
wrong.
