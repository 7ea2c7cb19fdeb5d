# OTA phase margin at ff_hot

With a plain 1 pF Miller capacitor, the dummy-node OTA had 61.9 degrees as a follower at ff_hot, in the state where the pump steers both currents into the dummy node. The limit is 60 degrees, so the margin was too thin to survive extraction.

We put a 2 kOhm res_high_po in series with the capacitor, which is above 1/gm of the output device at every corner and moves the zero into the left half plane. The worst case is now 75.7 degrees at ff_hot, and the crossover stays at 10 to 23 MHz.
