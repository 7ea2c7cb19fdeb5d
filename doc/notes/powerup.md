# Power-up on transistors

`make powerup` runs the whole top level from en with the logic searching, on one channel at one
corner, for 9 us. Every block of `spice/chortune.spice` is in the run, with cp_core and ota from
their merged extraction as in the settle bench, and the logic runs its own four-step search in
d_cosim, then hands over to the pump. Nothing is forced, so the run covers what the search and
settle benches leave out: the search with the pump and OTA present, the release of the hold, and
the settling from wherever the search leaves the control node.

The run is one ngspice session at the loop benches' step limit (10 ps), built by the search
mode of their deck. The bias is enabled from t = 0 and starts from its operating point, the tank is
kicked by 60 mV, and Vctrl and Vz start at mid-supply (0.9 V at tt), where the hold keeps them
until cal_done. The logic leaves reset 1.55 ns after t = 0, and every time below is counted from
that edge (en). The first reference edge begins 0.95 ns later.

```
make powerup                              # 2470 MHz at tt
make powerup CHANNEL=2418 CORNER=ss_hot
```

The target runs `signoff sim benches/powerup.toml powerup` with the corner and `--at
channel=...`. That configuration lies outside `signoff/`, so CI never runs it. It holds the
blocks and corners of the sign-off configuration and no rows, so signoff prints the figures
and judges nothing. The bench's log is shown as it runs, with a line every 3 minutes while
ngspice is busy.

## Figures

| Figure | Meaning |
|---|---|
| `cal_done_us` | cal_done's rise after en |
| `final_code` | band code on the buffered band lines 5 ns after cal_done |
| `lock_us` | time after en from which the frequency averaged over each reference period stays within 100 kHz of the channel to the end of the record |
| `lock_after_search_us` | the same, counted from cal_done |
| `error_khz` | mean frequency error over the last 0.5 us |
| `power_mw` | supply power over the last 0.5 us |
| `run_min`, `cpu_min` | wall time of the bench and CPU time of ngspice |

The specification asks for the search within 3.5 us and lock within 10 us of power-up on every
channel. The model bench holds those rows in CI, and this run is the transistor record that
the datasheet plots beside the model's power-up at the same corner and channel. A run that
does not reach cal_done, or that ends outside 100 kHz, fails and prints the figures it did
measure.

## Record

The run folder is `build/powerup/CORNER_CHANNEL/spec/powerup/CORNER_channel_CHANNEL.0/`. It
holds the deck, the ngspice log, the raw record `powerup.dat` (about 300 MB) and
`powerup.csv`, which has one row for each reference period:

| Column | Meaning |
|---|---|
| `time_us` | middle of the period, after en |
| `frequency_mhz` | VCO frequency averaged over the period |
| `vctrl_v` | Vctrl averaged over the period |

`powerup.csv` is written before anything is judged, so a run that fails still leaves its
frequency against time.

## Run time

The run at tt and 2470 MHz took 157.7 CPU-minutes (169 minutes of wall time, with the rest of
the machine busy), 1.05 CPU-s for each simulated ns at the 10 ps step. The configuration's
time-out is 420 minutes. A short check of a changed bench can use `--stop-us 0.5` from a
scratch copy of the configuration. It ends by failing on cal_done, after the deck, the d_cosim
logic and the period record have been exercised.

## Results

One run has finished, `make powerup CHANNEL=2470 CORNER=tt` on the circuit of commit 9c997f8
(the circuit of every later commit of this session, whose changes lie in the benches, the
flow constraints and the model):

| Figure | Value |
|---|---|
| cal_done_us | 3.196 us |
| final_code | 5 |
| lock_us | 6.315 us |
| lock_after_search_us | 3.119 us |
| error_khz | 3.96 kHz |
| power_mw | 13.48 mW |

The search ends 0.3 us inside its 3.5 us limit and the loop is within 100 kHz from 6.3 us, 3.7
us inside the 10 us limit. At cal_done the VCO ran 11 MHz fast in code 5 with Vctrl at 0.899
V. The first period after the release still pumped the wrong way, to 2484.0 MHz and Vctrl
0.917 V, before the loop turned and fell through the channel to 1.7 MHz below it at 4.0 us.
The release crosses into divclk, so the first fdiv edge lands anywhere in one divclk period
against the reference. No run at 2418 MHz or at another corner has
been made, so the half-count bias of the keep rule is not shown on transistors here.

The datasheet plots this record beside the model's power-up at tt and 2470 MHz
(`make plots ... POWERUP=...`).

## Release phase

The release crosses into divclk, so the first fdiv edge after the search can land anywhere in
one divclk period against the reference, and at 2470 MHz on transistors the first periods
pumped the wrong way. The model bench starts each power-up at eight phases of the VCO across
one divclk period, which moves the release (and the count windows) through every phase. Lock
times after en, with the final band code after the slash, from `signoff sim` of the model bench
at each corner (commit d59da73, read from the run folders' records with
`model/simulate.lock_time`):

| Corner | 2418 MHz | 2444 MHz | 2470 MHz |
|---|---|---|---|
| tt | 6.26 to 6.41/8, 6.81 to 6.97/7 | 6.57 to 6.91/6 | 5.70 to 6.46/5, 7.02 to 7.08/4 |
| ss_cold | 6.78 to 7.26/3 | 7.73/1, 6.61 to 7.18/2 | 7.76 to 7.87/0, 5.88 to 6.82/1 |
| ss_hot | 7.35 to 7.75/3 | 7.18 to 7.66/2 | 8.26 to 8.32/0, 6.66 to 7.35/1 |
| ff_hot | 5.85 to 6.09/14, 6.04 to 6.17/13 | 5.67 to 6.19/12 | 6.02 to 6.35/10 |

Within one band the lock time rises by 50 to 100 ns for each phase step and drops back once a
step moves the release past a divclk edge. The spread within a band is 0.06 to 0.57 us, and
0.69 to 0.94 us in one band at 2470 MHz (band 5 at tt, band 1 at the slow corners). A detector that starts on a known phase would save at most that much. At the
slow corners the largest spread is 0.94 us (ss_cold) and 0.69 us (ss_hot) against 0.76 us at
tt, so the lag costs little more there. The larger differences between phases (up to 2 us) come
from the band, since the count window's phase moves a count by one and the keep rule then
picks the neighbouring code. The worst case, 8.32 us at ss_hot on 2470 MHz in band 0, lies 1.7
us inside the 10 us limit, so we start the detector on the released edge as it falls and do
not add a phase-aligned release.
