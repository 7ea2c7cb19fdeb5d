# Chortune

Chortune is a 2.4 GHz integer-N charge-pump frequency synthesizer on SKY130, at transistor
level. From a 26 MHz crystal reference it locks an NMOS cross-coupled LC VCO on 2418, 2444 or
2470 MHz (N = 93, 94, 95), after a four-step counting search picks one of 16 capacitor bands.
The pump is untrimmed and the band code is the only calibration. The datasheet is
`doc/datasheet.md`.

A new user types two commands:

| Command | What it does |
|---|---|
| `make sim` | installs the Python packages that the project imports, builds the gm/ID tables, the logic and the drawn core into `build/`, and runs the whole loop on transistors at typical, locking at 2444 MHz from a 60 mV start (about 50 CPU-minutes). Each ngspice run is listed as it ends, a long one every 3 minutes while it runs, and the settling plot goes to `build/plots/settle_tt.png`. signoff's rows at tt end the run, and make reports `Error 1` (exit status 2) if one of them is missed. |
| `make test` | runs the tests exactly as CI does: pytest, then `signoff run` on every configuration in `signoff/` |

`make bench-NAME CORNER=ss_hot` runs one bench at one corner, `make powerup CHANNEL=2470
CORNER=tt` the whole top level from en on transistors (about 160 CPU-minutes, outside CI), and
`make plots RUN=... LABEL=...` redraws the committed plots from the run folders of a signoff
run.

```
 ref 26 MHz -> refbuf -+------------------------------> pfd -- up/dn --> cp_core --+-- vctrl --> vco, varactors, bank --> coil/tank --> vcobuf --> lo_p/lo_n
                       |                                 ^                ota -----+   filter                ^                       |
                       v                                 | fdiv                      vhold             band[3:0]                     v pre_p/pre_n
          chortune_logic (SystemVerilog in d_cosim) -----+--- mc --------------------------------------> prescaler 8/9 --> cml2cmos --> divclk
          counters, band search   <-------------------------------------------------------------------------------------------------------+
          hold, pump_en, band[3:0] --> logicbuf (sky130_fd_sc_hd cells) --> vhold, pfd reset, bank switches
 bias (self-biased, start-up) --> VCO tail, buffer, prescaler, pump and OTA currents, varactor bias vvar
```

Every analog block is a hand-written SPICE subcircuit under `spice/`, sized from the gm/ID
tables that `gmid/sweep.py` makes. The logic is SystemVerilog, built by Verilator into a
library that ngspice runs through d_cosim, and it reaches the analog blocks only through
transistor-level sky130_fd_sc_hd buffers. fdiv is retimed there by a divclk-clocked flop, so
its edge follows divclk and not the logic's output delay.

The charge pump core and its dummy-node OTA are drawn by `layout/cp_core.py` and
`layout/ota.py` (klayout.db), with every mirror and pair common-centroid between dummies.
Both are clean in DRC and LVS through `signoff/cp_core.toml` and `signoff/ota.toml`, and the
loop's benches simulate their Magic extraction (capacitance only) with parallel fingers merged
by `layout/merge.py`. Every other block is simulated from its schematic.

![cp_core](doc/plots/cp_core_layout.png) ![ota](doc/plots/ota_layout.png)

The phase detector drives each pump switch through a cross-coupled nor2 or nand2 cell of its
own, so an output switch turns on before its dummy turns off, and the dummy turns back on
before the output switch turns off. A delay cell in the reset path stretches the overlap to
about 2.5 times the dummy gate's crossing (`doc/notes/pfd-switch-drive.md`). Near lock the pump
then delivers 0.87 to 0.99 times its DC current a second of skew into a held Vctrl (the pump
bench, `benches/pump.sp`), and the loop bench runs the same deck and takes its phase margin
with that gain. Into the loop filter and the varactors it delivers about 0.8 times (tt), and the settle
bench and the model take their charge tables from block runs on that load
(`benches/pump_charge.sp`, `doc/notes/model.md`).

The real-number model (`model/`, SystemVerilog run in Icarus around the RTL) powers the loop up
with search and lock on the three channels at eight phases each, with parameters from block
runs at the corner (`doc/notes/model.md`). The logic goes through the stock OpenROAD flow by
`flow/run.py` and is timed at its slow and fast Liberty corners (`doc/notes/logic-flow.md`), and
its reset test runs in Icarus.

## Results

CI on a clean clone (`bash .ci/run` with an empty HOME, commit acb342f, begun 2026-12-21 at
14:03 on 8 cores) ran to its end in 95 minutes and ended `SIGNOFF FAIL`. Every row met its
limit or is pending, except three rows that had no value at ff_hot, and all three faults were
caught. The settle run at ff_hot stopped on its own start check: Vctrl started 60.05 mV from the loop's locked value, over the bench's 57 to
60 mV window, so settling, locked_error and settle_start_phase had no value there. The start is
aimed 58.5 mV from the oscillator's own Vlock. At ff_hot it came out 59.25 mV from that Vlock,
and the loop locked 0.80 mV below it. The next commit lets a start lie up to 3 mV beyond 60 mV against the locked value, which
only makes the run harder, and leaves the aim and every other run unchanged. The ff_hot settle
run was then made again with `signoff sim` on a clean clone of that commit (row below). No
whole CI run of the final commit has been made. Figures are the worst over the corners that
each row names, on transistors (cp_core and ota from their extraction, every other block from
its schematic) or from the real-number model.

| Row | Figure | Limit | Worst figure (where) | Run |
|---|---|---|---|---|
| settling | `settle.settle_us` | <= 1.5 us | 0.873 us at ss_cold; 0.815 at tt, 0.849 at ss_hot | CI run |
| settling at ff_hot | `settle.settle_us` | <= 1.5 us | 0.796 us at ff_hot, started 60.05 mV from lock | signoff sim, commit 2530161 |
| locked_error | `settle.error_khz` | <= 100 kHz | 4.88 kHz at ss_hot; 4.86 kHz at ff_hot | CI run; signoff sim at ff_hot |
| power | `settle.power_mw` | <= 24 mW, tt | 13.47 mW | CI run |
| model_agreement | `settle.model_error_pct` | <= 15 %, tt | 10.57 % (model 0.729 us against 0.815 us) | CI run |
| channels_locked | `lock.error_khz` | <= 100 kHz, tt | 2.11 kHz at 2418 MHz; 0.48 at 2470 MHz | CI run |
| last_step_code | `search.code_error` | <= 1 codes | 1 at ss_cold; 0 at the others | CI run |
| last_step_time | `search.step_us` | <= 0.8 us | 0.7307 us at ff_hot | CI run |
| search_time | `model.search_us` | <= 3.5 us | 3.213 us at every corner (model) | CI run |
| lock_time | `model.lock_us` | <= 10 us | 8.316 us at ss_hot; 6.347 to 7.874 at the others (model) | CI run |
| reference_spur | `model.spur_dbc` | <= -55 dBc (stretch) | -50.6 dBc at ss_cold and -54.2 at ss_hot, missed; -58.8 and -65.8 at tt and ff_hot (model, estimate) | CI run |
| band_coverage | `bands.channel_margin_mhz` | >= 0 MHz | 33.0 MHz at ss_cold | CI run |
| band_overlap | `bands.overlap_pct` | >= 30 % | 287.7 % at ss_cold | CI run |
| pump_mismatch | `cp.mismatch_pct` | <= 5 %, 3 sigma of 30 | 4.164 % at ss_cold (extracted) | CI run |
| phase_margin | `loop.pm_deg` | >= 55 deg | 60.47 deg at ff_hot, with the pump's gain near lock | CI run |
| vco_phase_noise | `vco_noise.pn_1mhz_dbc` | <= -110 dBc/Hz (stretch) | -115.6 dBc/Hz at ss_hot (Leeson estimate from .noise) | CI run |
| ota_stability | `ota.pm_deg` | >= 60 deg | 68.53 deg at ff_hot (extracted) | CI run |
| startup | `startup.ready_us` | <= 0.3 us | 0.2708 us at ss_hot | CI run |
| logic_bench | `logic.failures` | <= 0 | 0 | CI run |
| logic_reset | `reset.unknown_outputs` | <= 0 | 0 | CI run |
| flow_violations | `flow.violations` | <= 0 | 0 | CI run |
| flow_setup | `flow.setup_slack_ns` | >= 0 ns | 0.0863 ns (ss_n40C_1v60, 5% derate) | CI run |
| flow_hold | `flow.hold_slack_ns` | >= 0 ns | -0.2106 ns (ff_n40C_1v95, mc), missed, pending | CI run |
| pump_gain_near_lock | `loop.gain_ratio` | >= 0.75 <= 1.3 | 0.870 at ff_hot to 0.986 | CI run |
| pfd_overlap | `pfd.overlap_ns` | >= 0.2 ns | 0.553 ns at ff_hot | CI run |
| pfd_dummy_gate | `pfd.dummy_share` | <= 0.5 | 0.385 at ss_cold | CI run |
| vco_device_voltage | `vco.max_terminal_v` | <= 1.98 V | 1.851 V at ss_cold | CI run |
| prescaler_divide_by_8 | `prescaler.ratio8` | 7.99 to 8.01 | 8 at every corner | CI run |
| prescaler_divide_by_9 | `prescaler.ratio9` | 8.99 to 9.01 | 9 at every corner | CI run |
| divclk_edges | `prescaler.rise_ps` | <= 100 ps | 73.9 ps at ss_cold | CI run |
| hold_time_constant | `hold.tau_ns` | <= 45 ns | 38.81 ns at ss_hot | CI run |
| hold_leakage | `hold.leak_na` | <= 1 nA | 0.0925 nA at ss_hot | CI run |
| bias_current | `bias.current_ua` | <= 400 uA | 361.2 uA at ff_hot | CI run |
| bias_core_stability | `bias.core_pm_deg` | >= 60 deg | 76.7 deg at ss_cold | CI run |
| vvar_stability | `bias.vvar_pm_deg` | >= 60 deg | 80.6 deg at ff_hot | CI run |
| settle_start_phase | `settle.start_offset_ps` | -50 to 50 ps | -7.9 ps at ss_cold; 4.2 at tt, -6.7 at ss_hot; 8.2 ps at ff_hot | CI run; signoff sim at ff_hot |
| search_count | `search.count_error` | <= 1 counts | 0.662 counts at ff_hot | CI run |

The settle bench's start and phase aim, from the same CI run (10 ps step):

| Run | Band | Start Vctrl from lock | Start Vz | Aim against the locked phase | Start offset | Model against transistors | Preparation + main, CPU-minutes |
|---|---|---|---|---|---|---|---|
| settle tt | 6 | 58.7 mV | 0.62 mV | -4.6 ps | 4.2 ps | 0.729 against 0.815 us | 8.7 + 38.4 |
| settle ss_cold | 2 | 59.0 mV | 0.69 mV | -12.7 ps | -7.9 ps | 0.686 against 0.873 us | 8.6 + 37.3 |
| settle ss_hot | 2 | 59.8 mV | 0.37 mV | -7.8 ps | -6.7 ps | 0.832 against 0.849 us | 8.6 + 36.0 |
| settle ff_hot (signoff sim) | 12 | 60.0 mV | 0.80 mV | 3.9 ps | 8.2 ps | 0.888 against 0.796 us | 7.4 + 27.2 |
| lock 2418 MHz | 8 | 59.7 mV | 0.41 mV | -5.1 ps | 19.0 ps | 0.777 against 0.791 us | 10.2 + 37.2 |
| lock 2470 MHz | 5 | 59.0 mV | 0.66 mV | -0.1 ps | 7.2 ps | 0.734 against 0.784 us | 8.6 + 38.1 |

The block runs now drive the loop filter and the idle oscillator, where the pump gives about
0.8 of Icp a second of skew near lock against 0.92 into a held node at tt, and the first of them
lies past the zero on the settling side (`doc/notes/model.md`). The phase aim now lies within 13
ps of the phase at which each run locks (16 to 27 ps before), and the start offsets read -8 to
19 ps (21 to 33 before). The model is compared with the transistors at tt only, where it is
10.6% short; at ss_cold it is 21% short. The plot below is `benches/plot_settle.py` on the tt
settle record.

![Settling at 2444 MHz, tt](doc/plots/settle_tt.png)

## Time step

Whole-loop runs (settle, lock, search) use a 10 ps step limit, and the oscillator sweeps of the
loop and bands benches 8 ps. The 10 ps limit has not been compared with a 4 ps run. The
comparison that chose 8 ps, two settle runs at tt before the phase detector's new drive, gave:

| Step limit | settle_us | error_khz | Vlock | CPU minutes (preparation + main) |
|---|---|---|---|---|
| 4 ps | 0.444 | 6.21 | 0.8861 V | 31.2 + 56.5 |
| 8 ps | 0.422 | 6.54 | 0.8974 V | 14.3 + 31.2 |

The two differ by 21 ns in settling, well inside one 38.5 ns reference period, and by 0.3 kHz
in locked error. The oscillator runs 0.1% slower at 8 ps (the trapezoidal rule at 51 points a
cycle), which Vlock takes up by 11 mV, and by the same rule about 0.16% slower at 10 ps. Vlock,
the band and the start are found at the run's own step, so at tt the 10 ps runs pick band 6 at
Vlock 0.813 V where the 8 ps runs picked band 7 at 0.898 V.

## CPU time

Minutes of each bench in that CI run, from its run folders' file times (`doc/cpu_table.py`).
Every ngspice run keeps to one thread, so with ten runs at once on `nproc` = 8 these are close
to CPU minutes. A `make powerup` run shared the machine for the first 37 minutes.

| Bench | Runs | Minutes |
|---|---|---|
| settle | 4 | 260 (ff_hot stopped at its start check) |
| search | 4 | 159 |
| lock | 2 | 130 |
| loop | 4 | 57 |
| bands | 4 | 44 |
| cp | 120 | 43 |
| model | 4 | 35 |
| prescaler | 4 | 19 |
| startup | 4 | 11 |
| flow | 1 | 6 (two threads) |
| pfd, vco, ota, vco_noise, bias, hold, logic, reset | 30 | 9 |
| all bench runs | 177 | 773 |

The three faults took another 12 minutes of signoff's time. The whole of CI took 95 minutes
of wall time, of which 82 from the first bench file to the last. That is inside CI's 120 minute
limit but far over the 75 minute and 400 CPU-minute budget and the 30 minute aim. The ten
whole-loop runs are 549 of the 773 minutes, and a 2-core machine would need over 6 hours, so
it cannot finish CI within 120 minutes.

## Running it

The project needs the tools of this machine image: ngspice 45 with d_cosim and `vlnggen`,
Verilator, Icarus Verilog, Magic, netgen, KLayout with its Python module, the sky130A PDK under
`$PDK_ROOT`, and the sign-off command `signoff`. Only a run whose last line is `SIGNOFF PASS`
is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which CI prints.

The plots of `doc/plots/` come from `make plots` on the run folders of the CI run that the
results table names, and name that run.

## Layout of the repository

| Folder | Holds |
|---|---|
| `spice/` | one block a file, and the top level `chortune.spice` |
| `layout/` | the drawing scripts of cp_core and ota, and the finger merge of their extraction |
| `rtl/` | counters, band search and the d_cosim top `chortune_logic` |
| `model/` | the real-number model, its block-run decks and its parameter extraction |
| `flow/` | the stock OpenROAD flow's configuration, constraints and its one script |
| `benches/` | one deck or command a bench, and the measurement code they share |
| `gmid/` | the gm/ID sweep and the tables it writes |
| `signoff/` | the configuration, the copy of the locked limits, and `pending` |
| `tests/` | pytest of the measurement code and the search walk, `cases/`, `faults/` |
| `doc/` | datasheet, design review, failure notes, plots and their generators |
