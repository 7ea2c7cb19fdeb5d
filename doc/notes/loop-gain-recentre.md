# Loop gain after the varactor change

## Kvco from settled runs

The loop bench took Kvco from 30 ns runs of each band and control voltage, while the varactor
gates were still settling after the tank started. It now runs each band once, holds the first
control voltage for 90 ns and then steps through the other five every 30 ns, counting 22 VCO
cycles at the end of each hold. With the gates settling in about 30 ns, this reads the settled
frequency, and 16 runs of 241 ns cost about a third more simulated time than the 96 runs of
30 ns did.

Some of these runs start with gmin stepping, which takes the varactor model's cosh out of range
before it converges. ngspice prints that as an error although the run is fine, so the bench
lets exactly that message through and still fails on any other error or on a missing point.

## Filter

The staggered varactor pairs give Kvco of 144 to 229 MHz/V at tt (loop bench) and about 100 to
230 MHz/V over the corners, against 250 to 260 MHz/V at the locked point before. The VCO's load
on vctrl is 1.2 to 1.8 pF at tt (vco bench), so Cp is mostly the VCO and the filter's own capacitor is small.

| Part | Before | Now |
|---|---|---|
| Rz | 18 kOhm (w=1.41 l=77) | 19 kOhm (w=1.41 l=81.3) |
| Cz | 50 pF | 50 pF |
| Cp, own | 0.4 pF | 0.2 pF |
| Cp with the VCO | 1.6 to 2.0 pF | 1.4 to 2.0 pF |
| Icp | 152 uA | 152 uA, unchanged |

The pump reference resistor in the bias block keeps its width (w=1.41) and length, so Icp Rz
still does not follow the resistor corner, and Icp stays at 152 uA. With P = Icp Kvco Rz² Cz
spread by Kvco over bands and corners and by Rz Cz from 0.79 to 1.33, a linear model with the
half-period delay gives at least 57 degrees over Kvco 110 to 280 MHz/V, and 64 degrees at
180 MHz/V and nominal parts, with the crossover near 0.9 MHz.

## Results

| Corner | Phase margin | Worst band, Vctrl | Crossover | Kvco (loop bench) |
|---|---|---|---|---|
| tt | 62.4 deg | code 0, 0.8 V | 1.07 MHz | 144 to 229 MHz/V |
| ss_cold | 65.8 deg | code 0, 0.8 V | 0.88 MHz | 112 to 179 MHz/V |
| ss_hot | 66.5 deg | code 0, 0.8 V | 0.83 MHz | 111 to 186 MHz/V |
| ff_hot | 59.4 deg | code 0, 0.8 V | 1.18 MHz | 164 to 268 MHz/V |

Icp was 152.5 uA at tt, 143.6 at ss_cold, 120.6 at ss_hot and 160.6 at ff_hot. Kvco still
leaves the 130 to 260 MHz/V budget in the lowest bands at ss (down to 111 MHz/V, from the f
cubed law and the high MIM corner) and in the top bands at ff_hot (up to 268 MHz/V).
