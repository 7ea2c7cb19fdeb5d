# Prescaler core dividing by 3 at 2.2 GHz, ff_hot

At ff_hot the core divided by 4 at 2.86 GHz but by 3 at 2.2 GHz. The waveforms showed latches in their hold phase drifting toward their data input, so a state change ran through a master and its slave in one clock cycle.

The AC-coupled sine clock reaches the clock pairs with about 0.16 V per side. The 5 um clock pair needs about 0.3 V of overdrive at 250 uA at ff_hot (105 C, with the source lifted to 0.55 V), so it could not steer the whole tail to the hold pair. The leaking data pair then pulled the held state down, and the 3 um hold pair had too little gain left to restore it. At 2.86 GHz the hold phase was short enough to hide this. With a 0.25 V input swing the core also lost count at 2.2 GHz.

We widened the clock pair to 10 um and the hold pair to 6 um and raised the coupling caps from 200 fF to 450 fF. The core now divides correctly at every corner from 2.2 to 2.86 GHz with the nominal 0.4 V swing and with a 0.25 V swing. The price is a larger load on the VCO buffer (about 76 fF on each input at 2.86 GHz).
