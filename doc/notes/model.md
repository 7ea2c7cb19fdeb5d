# Real-number model of the loop

The model in `model/` is the loop of the top level written as real-number SystemVerilog around
the unchanged RTL of `rtl/`, one module a block. Icarus runs an 11 us power-up in two to four
seconds. The model bench (`benches/model.py`) fills it with parameters from short runs of the
transistor blocks at the corner it is given, powers it up on the three channels and prints the
search time, the lock time and the reference spur. The settle bench runs the same model from
the start that its own transistor run had, for the agreement row.

## Blocks

| Module | Follows | Equations |
|---|---|---|
| `bias` | bias and tank start | `ready` STARTUP_TIME after en |
| `vco` | vco, coil, vcobuf | frequency of the band from a cubic Hermite curve through the table, read at every cycle's start, one edge a cycle, at Vctrl less the share of the varactors' response that lags |
| `prescaler` | prescaler, cml2cmos | divclk PRESCALER_DELAY after the first VCO edge of each output cycle, mc latched MC_LATCH input cycles later for the cycle already running |
| `chortune_logic` | rtl/ | the RTL itself, its outputs delayed by LOGIC_DELAY |
| `logicbuf` | logicbuf | BUFFER_DELAY on every signal, fdiv retimed on the next divclk edge plus RETIME_DELAY |
| `pfd` | pfd | up on ref, dn on fdiv, both cleared OVERLAP after the later edge |
| `pump` | cp_core, ota | a lone branch at its DC current at the present Vctrl, then the rest of the table's charge spread over the overlap |
| `vhold` | vhold | conductance 1/HOLD_RESISTANCE to HOLD_VOLTAGE while hold is asserted |
| `loop_filter` | filter and the loads on Vctrl | Cp and Cz through Rz, solved exactly for a current held between updates |

The filter keeps two states, the charge-weighted mean of Vctrl and Vz and their difference. With
a constant pump current both relax exponentially, the difference with Rz Cp Cz / (Cp + Cz) and
the mean only while the hold pulls it. The hold's conductance is shared by the two nodes in
proportion to their capacitance, so both reach the tap with the hold bench's time constant. The
outputs are brought up to date on every VCO cycle and at every change of the pump current.

The varactors answer a step of Vctrl mostly within a nanosecond, but VARACTOR_SHARE of the step
(0.15 at tt) arrives only with VARACTOR_TAU (53 ns at tt), the time constant of their bias
network. The oscillator therefore runs at the frequency of Vctrl less that share of the
difference between Vctrl and its own low-passed copy. Without this lag the model settled 26%
faster than the transistors at tt.

The pump carries the pulse shape of the transistors near lock. Take a comparison where ref leads
fdiv by a skew s. Up conducts alone for s at its DC current, then both are on for the overlap,
and during the overlap the pump delivers whatever makes the period's charge equal to the table
of charge against skew at that s. Beyond the table's ends the overlap charge stays at its value
at the end, so the charge grows with the lone branch's current, which follows Vctrl into the
pump's compliance. The difference of the up and down DC currents between the present Vctrl and
the table's Vctrl is added over the overlap. At lock the table's charge is zero, so the period
holds a pulse of one branch's current and an equal and opposite charge in the overlap, and this
pair makes the ripple that sets the spur.

## Parameters

The model bench writes `loop_parameters.sv` into its run folder at every corner. Nothing of it is
committed.

| Parameter | Run | Reading |
|---|---|---|
| FREQUENCY over VCTRL | `model/vco_sweep.sp`, the oscillator with its buffer and bias, one 1.24 us run | every band at Vmid + 0.1, Vmid - 0.1 and Vmid - 0.3 V, 25 ns a point, mean frequency of the last 10 ns |
| VARACTOR_SHARE, VARACTOR_TAU | `model/varactor_step.sp`, the same blocks with a 50 mV step of Vctrl at Vlock for 2444 MHz | frequency in 5 ns windows from 5 to 80 ns after the step, fitted by one exponential |
| STARTUP_TIME | `model/startup.sp`, the same blocks from enable | tank amplitude and supply current within 5% of their final values |
| IUP, IDN | `model/pump_dc.sp`, bias, cp_core and OTA | DC sweeps of Vctrl from 0.2 V to VDD - 0.2 V, one branch on |
| CHARGE over CHARGE_SKEW | three runs of `benches/pump_charge.sp` at Vlock for 2444 MHz | one at zero skew, then two 100 ps either side of the zero that it and Icp give |
| OVERLAP | `model/pfd_overlap.sp`, the phase detector driving the pump | both outputs high from the later rise, inputs together |
| PRESCALER_DELAY | `model/prescaler_delay.sp`, oscillator, prescaler and cml2cmos | tank edge before the clocking input edge to divclk |
| RZ, CZ, CP | `model/filter_loads.sp`, AC of the filter with the oscillator, idle pump and OTA on Vctrl | Cp at 100 MHz, Cz and Rz from what remains in series |
| HOLD_VOLTAGE, HOLD_RESISTANCE | `model/hold_filter.sp`, vhold on the filter | tap and time constant of Vz charging from zero, over the filter's own capacitance |
| LOGIC_DELAY, MC_EXTRA_DELAY, BUFFER_DELAY, RETIME_DELAY, MC_LATCH | fixed | 1.8 ns for every logic output and 1.0 ns more for mc, above the flow's slow-corner clock-to-output (1.66 ns for fdiv_l, 2.77 ns for mc), 0.1 and 0.3 ns from the tt Liberty, three input cycles from the prescaler's hold latch |

The charge function (`parameters.pump_charge`) is the one place that names the pump's deck.

## Power-up runs

Each channel is powered up eight times, with the oscillator's start moved by one VCO cycle each
time. Eight cycles make one divclk period, so the count windows and the release fall at every
phase of divclk against ref. A run lasts 11 us. One that is not locked at its end is run again
for 30 us, so a slow lock still gives a figure. search_us is cal_done after en. lock_us is the
last entry within 100 kHz of the channel, measured by `measure.period_frequency` and
`measure.settling_time` on the VCO edges and the compared reference edges, as the transistor
benches measure. Both are the worst of the 24 runs. spur_dbc comes from the worst of the
2444 MHz runs. The Vctrl ripple at 26 MHz over the last five reference periods, with the drift
taken out, gives the sideband 20 log10(Kvco A / (2 fref)) with Kvco of the final band at the
final Vctrl. It is an estimate and the bench says so.

At tt (`signoff sim` with the phase detector of the cross-coupled drive) the bench gave:

| Figure | tt |
|---|---|
| search_us | 3.213 |
| lock_us | 6.96, at 2470 MHz |
| spur_dbc (estimate) | -60.1, from 294 uV of ripple and 175 MHz/V |
| bands picked | 7 and 8 at 2418 MHz, 6 at 2444 MHz, 4 and 5 at 2470 MHz |
| Kvco over the table | 134 to 207 MHz/V |
| skew of zero charge | -153 ps, Icp 152.6 uA, overlap 0.65 ns |
| CPU | 7.9 minutes of block runs and 0.9 minutes of model runs on a loaded machine |

The spur is set by the locked skew. With the phase detector before the cross-coupled drive the
pump delivered nothing at about +50 ps, and the model (then without its varactor lag) gave
-75 dBc at tt.

## Settling beside the transistors

The settle bench runs the model from its own start. The oscillator is a line through the channel
at the bench's Vlock with the bench's Kvco. The pump is the bench's Icp with the charge of its
two or three block runs, moved so that it delivers nothing at the skew where the transistors
locked. Two short runs at Vlock give the filter with its loads and the varactor lag, as in the
model bench. Before the transistor run, the model runs both sides of the 60 mV start at eight
release phases over one divclk period, and the transistors take its slowest case. For the
agreement, both filter nodes are held at the transistors' start until the logic releases the
pump, as the transistor run holds them, and the oscillator's start is moved until the first
fdiv edge falls where the transistors' did. Both records are then measured by the same code.

### Pump charge into the filter

In the CI run of 2026-12-21 (8 ps step) the model settled in 0.665 us at tt against the
transistors' 0.806 us, 17.5% short. Its block runs held Vctrl on a source and lay within 120 ps
of the zero on the far side from the settling excursion, so beyond them the model's charge grew
with the DC Icp. We read the transistors' own charge from that record, as Cz times the step of
Vz's period mean, and again as the period mean of Vctrl less Vz's over Rz. Both agree within
0.3 fC, and near lock they show a slope of 104 to 138 uA against 147 uA from the block runs.
Block runs of the same circuit, rerun on that corner's netlist outside CI, give:

| Skew | Vctrl held | Into the filter and the idle VCO | Loop record |
|---|---|---|---|
| -228.5 ps | -14.00 fC | -9.63 fC | -9.66 fC at -234.8 ps |
| -148.5 ps | | -0.00 fC | |
| -108.5 ps | +2.53 fC | +4.90 fC | |

Into the filter the pump delivers about 0.8 Icp a second of skew near lock, 15% less than into a
held node, and its zero moves from -126 to -148 ps, where the loop locked at -142 ps. The tank
tied to vdd in place of the coil gave the same charges, so the oscillator's share is the
varactors' load on Vctrl. We have not isolated the mechanism in the pump. The model's settling
from that record's start, with the charge of these runs, was:

| Charge table | Model settle_us | Against 0.806 us |
|---|---|---|
| two block runs near zero, Vctrl held (as in CI) | 0.663 | 17.8% |
| those two and two more at -228 and -108 ps, Vctrl held | 0.721 | 10.6% |
| two runs near zero, into the filter | 0.662 | 17.9% |
| three runs from -228 to -108 ps, into the filter | 0.789 | 2.2% |

The reach of the table matters most, and the filter's load brings the rest. So
`benches/pump_charge.sp` now drives the loop filter and the oscillator with its tail off, with
vctrl as the current probe, and the settle bench's first block run lies 250 ps below the
driver's lag, about 100 ps past the zero on the settling side. The model bench takes its charge
table from the same deck.

## What the model leaves out

The oscillator has no amplitude dynamics, its varactor lag is one exponential taken at one
point, and its band changes take effect at once, so the 100 ns drain settling of the bank is
missing from the search. Its table is read 25 ns after each step, which leaves the frequencies
1 to 4 MHz below those of a run held for 250 ns at tt (band 7 at 1.0 V: 2458.9 against
2463.1 MHz). There is no noise of any kind, and no ripple on Vctrl at twice the VCO frequency.
Cp is one value at the lock point, where the varactor load moves between 0.7 and 1.5 pF over the
range, and it is the small-signal value of an oscillator at rest. The charge table is taken at
one Vctrl, and only the DC mismatch follows Vctrl away from it. The logic's, buffers' and
prescaler's delays are fixed numbers, and mc's window is not checked by the model.
