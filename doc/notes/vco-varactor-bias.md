# Varactor bias: staggered pairs and a regulated vvar

## What went wrong

The first circuit biased one varactor pair from vvar, which was 11/18 of vdd from a resistor
divider, through 11 kOhm a gate. Two things followed.

The gates and vvar settled with about 124 ns (11 kOhm plus the divider's 5 kOhm on about 9 pF),
so the held oscillator drifted by about 2 MHz over several hundred ns after the tank started
or the band changed.

The kit moves the cap_var_lvt transition by +0.11 V at ss and -0.11 V at ff and not at all with
temperature. A vvar that follows vdd moves the wrong way at the corners (0.99 V at ss with
1.62 V, 1.21 V at ff with 1.98 V), and one pair has a bell-shaped Kvco about 0.6 V wide, so
Kvco fell to 16 to 26 MHz/V at the ends of Vctrl 0.5 to 1.1 V at ss_cold, ss_hot and ff_hot.

## Fix

The varactor is now two pairs of 125 fingers, each behind 2.4 pF of coupling. The upper pair's
gates sit on vvar (about 1.32 V at tt) and the lower pair's on 0.6 vvar, so their slopes peak
near Vctrl 1.0 V and 0.5 V and add up to a flat Kvco. With ideal levels of 1.30 and 0.78 V at every corner, the oscillator
alone gave a within-band Kvco ratio of 1.2 at tt and at most 2.1 at ss_hot (code 15), where a
single pair was 2.6:1 even with an exact threshold-tracking vvar at tt.

vvar comes from a small regulator in the bias block. It is Vgs of an nfet near its zero-TC
density times a resistor ratio, so it does not follow vdd and moves with the n-channel corner.
A pfet follower gives the gates a low impedance at once, with 2 pF on vvar for the gates'
charge. With 5 pF there, vvar took so long to charge after enable that the start-up row
read 0.307 us at ss_cold and 0.323 us at ss_hot. With 2 pF it reads 0.269 and 0.272 us.

The gate resistors are 12 kOhm (Thevenin for the lower pair) on about 2.8 pF, 33 ns.

| Corner | vvar (bias bench) | Bias supply current |
|---|---|---|
| tt | 1.326 V | 353 uA |
| ss_cold | 1.381 V | 346 uA |
| ss_hot | 1.296 V | 277 uA |
| ff_hot | 1.271 V | 361 uA |

The bank capacitors went from 5.25 to 4.95 um squares, so that S near the channels is 21.9 to
23.2 MHz at ss_hot, the high-capacitance corner (bands bench), inside 20 to 24 MHz. S is
18.6 to 19.9 MHz near the channels at tt and 15 to 19 MHz at ff_hot, because the MIM corner
scales every bank step by about 11%.

The cost in tank Q is the four gate resistors seen through their coupling capacitors, about
12 kOhm differential against the tank's 389 ohm (vco_noise at tt), or about 3% of Q. The
first circuit's pair cost about 2%.

## Record

The oscillator, its buffer and the bias alone at tt, code 7, Vctrl held at 0.8 V, started
with 60 mV on the tank, give this frequency per 38.46 ns reference period:

| End of period | f (MHz) | Change (kHz) |
|---|---|---|
| 77 ns | 2431.913 | -466 |
| 116 ns | 2431.699 | -214 |
| 154 ns | 2431.624 | -75 |
| 193 ns | 2431.610 | -15 |
| 231 ns | 2431.614 | +5 |
| 269 ns | 2431.623 | +9 |
| 308 ns | 2431.630 | +7 |
| 346 ns | 2431.633 | +3 |

The change falls under 20 kHz a period from the fifth period on, and vvar stays within 1 mV
of 1.319 V. The first circuit drifted by about 2 MHz over the same span.

## Still open

No kit device other than the varactor carries its transition shift. The nfet threshold moves
about +-0.02 V between ss and ff, so vvar tracks only a third of the varactor's +-0.11 V and
leans on the staggered pairs for the rest. vvar also falls by about 0.6 mV/K, because the
bias core's current falls when hot. A replica that senses a varactor's capacitance would be
needed for full tracking.
