# Chortune

Chortune is a 2.4 GHz integer-N charge-pump frequency synthesizer on SKY130, at transistor
level. From a 26 MHz crystal reference it locks an NMOS cross-coupled LC VCO on 2418, 2444 or
2470 MHz (N = 93, 94, 95), after a four-step counting search picks one of 16 capacitor bands.
The pump is untrimmed and the band code is the only calibration. The datasheet is
`doc/datasheet.md`.

A new user types two commands:

| Command | What it does |
|---|---|
| `make sim` | installs the Python packages that the project imports, builds the gm/ID tables, the logic and the drawn core into `build/`, and runs the whole loop on transistors at typical at 2444 MHz, from Vctrl and Cz 60 mV from lock and released by the logic (about 50 CPU-minutes). Each ngspice run is listed as it ends, a long one every 3 minutes while it runs, and the settling plot goes to `build/plots/settle_tt.png`. signoff's rows at tt end the run, and make reports `Error 1` (exit status 2) if one of them is missed. |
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

CI on a clean clone (`bash .ci/run` with an empty HOME, commit 30d3d90, begun 2026-12-22 at
18:39 on 8 cores, with the locked limits beside it) ran to its end in 95 minutes and exited 0. chortune ended `SIGNOFF OPEN`:
the settling, locked_error, channels_locked and model_agreement rows are not met from the
settling start, Vctrl and Cz 60 mV from lock and released by the logic, and all four are in
`signoff/pending`; every other row met its limit, the stretch reference_spur row is printed as
missed, and all three faults were caught. cp_core and ota ended `SIGNOFF PASS`. Figures are
the worst over the corners that each row names, on transistors (cp_core and ota from their
extraction, every other block from its schematic) or from the real-number model.

| Row | Figure | Limit | Worst figure (where) | Run |
|---|---|---|---|---|
| settling | `settle.settle_us` | <= 1.5 us | not met: not within 100 kHz by the record's end at 2 us at any corner (settle_us reads 2.0) | CI run |
| locked_error | `settle.error_khz` | <= 100 kHz | not met: 1086 kHz at ss_hot; 850 at tt, 896 at ss_cold, 953 at ff_hot | CI run |
| power | `settle.power_mw` | <= 24 mW, tt | 13.47 mW | CI run |
| model_agreement | `settle.model_error_pct` | <= 15 %, tt | no value: the transistors do not settle in their record; from their start the model settles in 3.39 us and is 711 kHz off from 1.5 to 2 us, against their 850 kHz | CI run |
| channels_locked | `lock.error_khz` | <= 100 kHz, tt | not met: 930 kHz at 2418 MHz, 882 at 2470 MHz | CI run |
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
| flow_setup | `flow.setup_slack_ns` | >= 0 ns | 0.1491 ns (ss_n40C_1v60, 5% derate) | CI run |
| flow_hold | `flow.hold_slack_ns` | >= 0 ns | 0.1047 ns (ff_n40C_1v95, 5% derate) | CI run |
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
| search_count | `search.count_error` | <= 1 counts | 0.662 counts at ff_hot | CI run |

The settling rows start with Vctrl and Cz together 60 mV from the loop's locked voltage, as
the hold leaves the filter after the search, and the logic releases the loop. The first fdiv
edge lands anywhere within a divclk period against the reference, so the bench's model first
runs both sides at eight release phases, and the transistors take its slowest case. From the
same CI run (10 ps step):

| Run | Band | Start Vctrl, Vz from lock | First fdiv edge after its reference | Model, slowest of 16 | Transistors | Mean error from 1.5 to 2 us | Model from the transistors' start | Preparation + main, CPU-minutes |
|---|---|---|---|---|---|---|---|---|
| settle tt | 6 | +60.1, +59.1 mV | 1.96 ns | 3.38 us | not within 100 kHz by 2 us | 850 kHz | 3.39 us, 711 kHz | 11.5 + 40.5 |
| settle ss_cold | 2 | +59.5, +59.1 mV | 2.00 ns | 3.68 us | not within 100 kHz by 2 us | 896 kHz | 3.69 us, 784 kHz | 11.8 + 40.2 |
| settle ss_hot | 2 | +60.3, +58.8 mV | 2.00 ns | 3.96 us | not within 100 kHz by 2 us | 1086 kHz | 3.97 us, 872 kHz | 13.4 + 38.9 |
| settle ff_hot | 12 | +59.6, +59.2 mV | 1.91 ns | 3.03 us | not within 100 kHz by 2 us | 953 kHz | 3.03 us, 561 kHz | 13.1 + 40.1 |
| lock 2418 MHz, tt | 8 | +58.5, +58.8 mV | 1.96 ns | 3.44 us | not within 100 kHz by 2 us | 930 kHz | 3.44 us, 699 kHz | 11.8 + 38.2 |
| lock 2470 MHz, tt | 5 | +58.7, +59.0 mV | 1.96 ns | 3.41 us | not within 100 kHz by 2 us | 882 kHz | 3.41 us, 701 kHz | 14.2 + 39.2 |

The settling, locked_error and channels_locked rows are therefore missed at every corner and
channel from this start, and model_agreement has no value, since the transistors give no
settling time inside their 2 us record; `settle_us` reads 2.0, the record's end. The slowest
case is the start above lock with the first edge about 2 ns late; the model's kindest case,
below lock, still takes 1.59 (ff_hot) to 2.58 us (ss_hot). At tt the frequency crosses the
channel near 0.57 us, reaches 2.1 MHz below it at 0.9 us and is 0.73 MHz below at 2 us: the
start's charge on Cz and the release's phase step come back through the closed-loop pole
beside the filter's zero, Rz Cz = 0.9 us at tt. Three attempts at a repair in the model, and the
best of them once on transistors at tt, are in `doc/notes/settle-start-at-rest.md`; none is
built. The plot below is `benches/plot_settle.py` on the tt settle record.

![Settling at 2444 MHz, tt](doc/plots/settle_tt.png)

## Time step

Whole-loop runs (settle, lock, search) use a 10 ps step limit, and the oscillator sweeps of the
loop and bands benches 8 ps. Two settle runs at tt on the same commit (7b915f5), from the
bench's earlier start (Cz at lock, the first edge aimed at the locked phase), each with Vlock,
the band and the start found at its own step (`signoff sim` with `--max-step` on the
settle command, 2026-12-21), compare it with 4 ps:

| Step limit | Band | Vlock | settle_us | error_khz | CPU minutes (preparation + main) |
|---|---|---|---|---|---|
| 4 ps | 7 | 0.8862 V | 0.829 | 5.71 | 17.7 + 76.8 |
| 10 ps | 6 | 0.8132 V | 0.815 | 0.01 | 9.8 + 31.6 |

The two differ by 14 ns in settling, inside one 38.5 ns reference period, and by 5.7 kHz in
locked error, inside 10 kHz. The oscillator runs about 0.16% slow at 10 ps (the trapezoidal rule
at 41 points a cycle), so the 10 ps run picks code 6 in place of 7 and locks 73 mV lower. Runs at 15
and 20 ps did not give figures: the loop locked 2.3 and 11.5 mV away from the Vlock that the
oscillator alone gave at the same step, so the settle bench's start check stopped both, and
their main runs took 29 and 28 CPU-minutes, little less than at 10 ps. 10 ps is the largest
step that holds.

## CPU time

Minutes of each bench in that CI run, from its run folders' file times (`doc/cpu_table.py`),
and for the command benches that count it, the CPU time of their ngspice and model runs. Every
ngspice run keeps to one thread. Ten whole-loop runs started at once on `nproc` = 8, so their
file times lie above their CPU time.

| Bench | Runs | Minutes (file times) | CPU minutes |
|---|---|---|---|
| settle | 4 | 271 | 210 |
| search | 4 | 175 | 138 |
| lock | 2 | 134 | 103 |
| loop | 4 | 53 |  |
| model | 4 | 34 | 36 |
| bands | 4 | 42 |  |
| cp | 120 | 41 |  |
| prescaler | 4 | 17 |  |
| startup | 4 | 11 |  |
| flow | 1 | 5 (two threads) |  |
| pfd, vco, ota, vco_noise, bias, hold, logic, reset | 26 | 9 | |
| all bench runs | 177 | 791 | 487 in the four benches that count it |

The three faults took another 11 minutes of signoff's time. The whole of CI took 95 minutes
of wall time, of which 83 from the first bench file to the last. That is inside CI's 120
minute limit but over the 75 minute and 400 CPU-minute budget, and far over the 30 minute aim.
The ten whole-loop runs alone take 451 CPU-minutes here, and a 2-core machine would need about
4 hours for them, so it cannot finish CI within 120 minutes. The pump bench is in the
configuration but no row reads its figures, so `signoff run` leaves it out; the loop bench
runs the same deck for its margin.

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
