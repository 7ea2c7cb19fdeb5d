# Settling from the filter at rest 60 mV from lock

The settling row starts the loop with Vctrl and Cz together 60 mV from their locked voltage, as
the hold leaves them after the search, released by the logic. The settle bench used to hold Cz
at lock and aim the first compared edge at the locked phase, the one phase that puts no charge
on Cz, so it measured the response to about 0.35 MHz rather than 11 MHz. The bench now holds
both nodes together and runs the release phase that the model finds slowest, and the loop
misses the row at every corner.

## What was run

The settle bench at the four corners (`signoff sim signoff/chortune.toml settle --corner C`,
2026-12-22, 10 ps step), and again in the CI run of commit 567dace, which printed the same
figures. Before each transistor run the bench's own model runs both sides of the start at eight
release phases over one divclk period:

| Corner | Band | Model, slowest case | Model, kindest case | Transistors from the slowest case |
|---|---|---|---|---|
| tt | 6 | 3.38 us (above, +1.95 ns) | 2.01 us (below, +2.27 ns) | not within 100 kHz by 2 us; 0.85 MHz mean error from 1.5 to 2 us; model from the same start 3.39 us |
| ss_hot | 2 | 3.96 us (above, +2.00 ns) | 2.58 us (below, +2.23 ns) | not within by 2 us; 1.09 MHz; model 3.97 us |
| ff_hot | 12 | 3.03 us (above, +1.91 ns) | 1.59 us (below, +2.32 ns) | not within by 2 us; 0.95 MHz; model 3.03 us |
| ss_cold | 2 | 3.68 us (above, +2.00 ns) | 2.33 us (below, +2.22 ns) | not within by 2 us; 0.90 MHz; model 3.69 us |

The side is where Vctrl and Cz start against lock, and the phase is that of the first fdiv edge
after its reference edge. At tt the frequency crosses the channel near 0.57 us, reaches 2.1 MHz
below it at 0.9 us and is still 0.73 MHz below at 2 us; every corner is at least 0.85 MHz off
from 1.5 to 2 us. Even the kindest release phase misses the row at every corner in the model.

## Cause

The loop is designed for 70 degrees at 1 MHz, so Cz is about 31 times Cp and Rz Cz is 0.9 us
at tt. One closed-loop pole sits just above the filter's zero. A start with Cz away from lock
is a frequency step of 11 MHz for a type-II loop, and nearly all of it returns through that
pole with a time constant of 0.6 to 0.9 us: 11 MHz to 100 kHz is 4.7 time constants. The
release adds a phase step, since the counters start on a divclk edge and the first fdiv edge
lands anywhere within a divclk period (3.3 ns) against the reference; its charge, up to 0.5
pC, returns through the same pole. For a passive filter with a fixed Rz, the integral of Vz
less its locked value over the settling is set by the start alone (Rz Cz times the Cz offset,
less the phase offset over Kvco). Vz that returns without passing its locked value therefore
takes about Rz Cz, 0.9 us, whatever the pump does.

## Three attempts

Each was run in a scratch copy of the real-number model, filled with the parameter package
that the settle bench of each corner wrote (Rz, Cz, Cp, Icp, Kvco, charge table, varactor lag),
over both sides and the eight release phases. None was built into the circuit. The fast mode
runs from the release to a reference edge plus 15 ns, after the pump's pulses, at 6 to 24
reference periods.

1. Gear shift: Icp times k squared and Rz over k, which keeps the phase margin at k times the
   crossover. k = 2 for 6 to 24 periods gave 2.85 to 3.48 us at tt; even left on for good it
   gave 1.86 us. k = 3 gave 2.27 us at best (24 periods), k = 4 1.16 us at 24 periods and
   2.26 us at 18. The first pulse at the worst release phase carries k squared times the
   charge into Cp: Vctrl swung -0.66 to +1.67 V from lock at k = 3 and -1.2 to +2.9 V at k = 4,
   far past the pump's range, with 1.4 and 2.4 mA pump currents.
2. Gear shift with the release aligned to the reference, the first fdiv edge within 0.5 ns of
   its reference edge (the four sweep cases from -0.48 to +0.21 ns), as a prescaler restarted
   by the reference edge would give. k = 3 for 24 periods: 1.16 us at tt, 2.21 us at ss_hot. k = 4 for 24 periods: 1.10 us at tt and 1.28 us
   at ss_hot, with 2.4 mA pump currents and Vctrl from -0.65 to +0.47 V from lock.
3. Split Cz: three quarters of Cz held on a buffered copy of Vctrl during the fast mode, so
   that the loop moves only the quarter left in it, then switched back onto Vz. With Rz doubled
   and Icp unchanged (the same phase margin at 2 MHz), 18 periods gave 1.36, 1.36, 1.49 and
   1.29 us (tt, ss_hot, ff_hot, ss_cold), while 16 periods gave 2.58 us and 20 periods 1.51 us
   at ss_hot. The copy's offset returns through the slow pole once Cz is whole again: 2 mV of
   it gave 1.91 us at ss_hot (18 periods). With Rz unchanged and Icp times four, 16 to 20
   periods gave 0.84 to 1.22 us with an ideal copy, up to 1.50 us (ff_hot) with 2 mV of offset
   and 1.62 us at tt and 2.07 us at ff_hot with 5 mV, and the first pulse of four times Icp
   moved Vctrl from -0.37 to +0.88 V from lock, past the pump's range. The first form
   (Rz doubled, 18 periods) was also run on transistors at tt, once: the settle bench's tt
   deck from the slowest release phase, with the filter split by ideal switches and Cz's
   three quarters driven from an ideal copy of Vctrl through 500 ohm (a scratch run of
   2026-12-22). The loop was within 100 kHz from 1.25 us, but sat 78 to 97 kHz above the
   channel from 1.4 to 2 us (88 kHz mean from 1.5 to 2 us), the part of Cz that came back a
   little off; a millivolt of copy error starts about 150 kHz more of such a tail.

## What a repair needs

From the attempts, a fast mode could meet the row only with any part of Cz that the loop does
not move itself brought back within about 2 mV of Vz, at every corner and with mismatch, and
with any extra pump current kept within the pump's range, which needs the release aligned to
the reference within a fraction of a nanosecond (a prescaler that the reference restarts).
That is an offset-cancelled buffer that drives about 37 pF, switches on Cz and Rz and a
counter in the logic, and for a faster pump a switched leg in the drawn core and a restartable
prescaler, each with its own benches. It was not built, and the row stays unmet in
`signoff/pending` with the figures of the CI run.
