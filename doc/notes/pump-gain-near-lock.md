# Pump charge against phase near lock

The settle bench took the locked phase, which sets the start's phase, from whole-netlist runs
with the pump running into held filter nodes. It first assumed that the charge a period is Q0
plus Icp times the offset, with Icp from the pump's DC run (152 uA at tt). One run far from
lock then put the aim 220 ps (tt) to 1 ns (ss_hot) away from the phase that the loop locked
at, and at ss_cold the aim fell outside the phases that the release can reach. The held runs
at tt showed the charge rising by 180 uA a picosecond from -660 to -40 ps and by roughly
380 uA from there to the locked phase near +50 ps.

## The cause is in the pump and phase detector

The same steepening shows in a run of bias, phase detector, pump and OTA alone, with the
control node held through 1 kOhm and the stored node through 10 Ohm as in the held runs (tt,
Vctrl 0.8975 V, ref and fdiv from buf_2 drivers, skew at the detector's inputs):

| Skew (ps) | -290 | -100 | 0 | 60 | 120 | 180 |
|---|---|---|---|---|---|---|
| Charge a period (fC) | -87.1 | -55.2 | -27.4 | -5.8 | 23.8 | 69.6 |

The slope is 168 uA a picosecond between -290 and -100 ps and 763 uA between 120 and 180 ps.
The extra charge for one more picosecond of skew is the pump's current at the moment the
shorter pulse ends, and near lock that moment falls inside the turn-on transient of the up
branch. With the control node on an ideal source, the pump's output current peaks at 230 to
380 uA in pulses that last under a nanosecond (skews -180, 0 and 180 ps), against 152 uA DC. A
46 mV ripple at twice the VCO frequency on the control node, as in the loop, moves the charge
by under 2 fC (runs with 63 and 190 mV of ripple injected).

## The loop and the block agree at equal skew

The first review compared the loop's charge with the block's at zero skew. Because the curve
is convex, a straight line from the held runs to zero skew missed by 16 to 30 fC. The edges
at the detector's inputs matter too, because a few picoseconds of edge shape move the charge
by several fC where the slope is 400 to 700 uA a picosecond. We now drive ref through its own
buffer and fdiv through two inv_1, whose output stage is as weak as the retiming flop's. Run at
the skew of the last held run, this block came within 2.4 fC of the held loop at every corner
and on both outer channels (settle and lock benches run with `signoff sim` on 2026-12-20,
before the change below):

| Run | Skew (ps) | Held loop (fC) | Block (fC) |
|---|---|---|---|
| tt | -6.6 | -21.2 | -22.8 |
| ss_cold | 11.1 | -21.0 | -23.4 |
| ss_hot | -1.0 | 11.3 | 10.2 |
| ff_hot | 26.3 | -24.9 | -26.4 |
| tt, 2418 MHz | -45.8 | -36.6 | -38.4 |
| tt, 2470 MHz | 74.7 | 9.5 | 7.2 |

The settle bench therefore takes the skew of zero charge from the block alone. Up to five
block runs of three reference periods look for it, the second with three times Icp as its
slope and the later ones with the secant through the two runs nearest zero, and they give the
model its charge table. The held whole-netlist runs are gone. The bench prints
`block_zero_ps` beside `lock_phase_ps`, the phase that the loop locks at in its own run.

## Consequence for the loop

The loop bench takes its gain from the pump's DC current, as the specification's phase margin
row does. Near lock the pump behaves as 2.4 to 3.2 times that current (the slopes from 0 to
120 ps above). The loop bench's filter and Kvco at tt (band 7, 187 MHz/V) give 63.7 degrees at
0.89 MHz with the DC current, 55.5 degrees at 1.68 MHz with twice it and 50.8 degrees at
2.05 MHz with 2.5 times it. Settling from the 60 mV start stays at 0.42 to 0.44 us at every
corner in the runs above, but the small-signal margin at lock is below the 55 degree row's
intent.

## Repair

The cause was the phase detector's drive of the pump switches, not the pump. With one
cross-coupled cell for each switch gate and a longer reset overlap, the pump deck reads a
slope near lock of 0.87 to 0.99 times the DC current at the four corners, and the settle bench's
block runs now start from Icp as their slope (`doc/notes/pfd-switch-drive.md`).
