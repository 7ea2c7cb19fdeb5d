# Chortune

Chortune is a 2.4 GHz integer-N charge-pump frequency synthesizer on SKY130, at transistor
level. From a 26 MHz crystal reference it locks an NMOS cross-coupled LC VCO on 2418, 2444 or
2470 MHz (N = 93, 94, 95), after a four-step counting search picks one of 16 capacitor bands.
The pump is untrimmed and the band code is the only calibration.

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
transistor-level sky130_fd_sc_hd buffers.

The charge pump core and its dummy-node OTA are drawn by `layout/cp_core.py` and
`layout/ota.py` (klayout.db), with every mirror and pair common-centroid between dummies.
Both are clean in DRC and LVS through `signoff/cp_core.toml` and `signoff/ota.toml`, and the
loop's benches simulate their Magic extraction (capacitance only) with parallel fingers merged
by `layout/merge.py`. Every other block is simulated from its schematic.

![cp_core](doc/plots/cp_core_layout.png) ![ota](doc/plots/ota_layout.png)

## Results

Every row of the locked limits and the project's own rows, from the CI run of 2026-12-19 on a clean clone (`bash .ci/run`, 110 minutes on 8 cores). The table is written by `doc/results_table.py` from that run's `report.json`; the figure is signoff's worst value with its corner. Everything is on the schematics. That run ended SIGNOFF FAIL only because six rows of `signoff/pending` had nothing failing under them (power, settle_start_phase, last_step_code, last_step_time, search_count, reference_spur); those rows are removed, and every other failing row is in `signoff/pending`. The whole-loop plot below is `benches/plot_settle.py` on the tt settle record of the same run.

![Settling at 2444 MHz, tt](doc/plots/settle_tt.png)

| Row | Figure | Limit | CI result | Status |
|---|---|---|---|---|
| search_time | `model.search_us` | <= 3.5 us | there is no [[bench]] named model yet | missed (pending) |
| lock_time | `model.lock_us` | <= 10 us | there is no [[bench]] named model yet | missed (pending) |
| reference_spur | `model.spur_dbc` | <= -55 dBc (stretch) | not measured, the model is not built | pending |
| last_step_code | `search.code_error` | <= 1 codes | 1 codes (at most 1) at tt; 4 values from 1 to 1 | met |
| last_step_time | `search.step_us` | <= 0.8 us | 0.730707 us (at most 0.8) at ff_hot; 4 values from 0.73064 to 0.73071 | met |
| settling | `settle.settle_us` | <= 1.5 us | 1.76962 us (at most 1.5) at ss_cold; 4 values from 1.5431 to 1.7696, 4 outside | missed (pending) |
| locked_error | `settle.error_khz` | <= 100 kHz | 107.551 kHz (at most 100) at ss_cold; 4 values from 51.474 to 107.55, 1 outside | missed (pending) |
| channels_locked | `lock.error_khz` | <= 100 kHz | 135.892 kHz (at most 100) at tt channel=2418; 2 values from 15.255 to 135.89, 1 outside | missed (pending) |
| band_coverage | `bands.channel_margin_mhz` | >= 0 MHz | 33.1 MHz (at least 0) at ss_cold; 4 values from 33.1 to 49.2 | met |
| band_overlap | `bands.overlap_pct` | >= 30 % | 252.7 % (at least 30) at ss_cold; 4 values from 252.7 to 432.7 | met |
| pump_mismatch | `cp.mismatch_pct` | <= 5 % | 3.668916 % (at most 5) at ss_cold, 3sigma of 30 samples; 8 values from -0.93352 to 3.6689 | met |
| phase_margin | `loop.pm_deg` | >= 55 deg | 34.9442 deg (at least 55) at ff_hot; 4 values from 34.944 to 62.029, 3 outside | missed (pending) |
| power | `settle.power_mw` | <= 24 mW | 13.353 mW (at most 24) at tt | met |
| vco_phase_noise | `vco_noise.pn_1mhz_dbc` | <= -110 dBc/Hz (stretch) | -117.3 dBc/Hz at tt; 4 values from -119.4 to -117.3 (Leeson estimate from .noise) | met (stretch) |
| model_agreement | `settle.model_error_pct` | <= 15 % | 1 of 1 runs gave no value: at tt, no line 'model_error_pct = number' was printed (only: band_code, vlock_v, kvco_mhz_v, start_vctrl_mv, start_vz_mv, start_phase_ps, lock_phase_ps, start_offset_ps and 7 more); see build/signoff/chortune/spec/settle/tt/command.log | missed (pending) |
| ota_stability | `ota.pm_deg` | >= 60 deg | 75.6939 deg (at least 60) at ff_hot; 4 values from 75.694 to 88.22 | met |
| startup | `startup.ready_us` | <= 0.3 us | 0.24014 us (at most 0.3) at tt; 4 values from 0.17725 to 0.24014 | met |
| logic_bench | `logic.failures` | <= 0 | 0 (at most 0) at tt | met |
| logic_reset | `reset.unknown_outputs` | <= 0 | there is no [[bench]] named reset yet | missed (pending) |
| flow_violations | `flow.violations` | <= 0 | there is no [[bench]] named flow yet | missed (pending) |
| flow_setup | `flow.setup_slack_ns` | >= 0 ns | there is no [[bench]] named flow yet | missed (pending) |
| flow_hold | `flow.hold_slack_ns` | >= 0 ns | there is no [[bench]] named flow yet | missed (pending) |
| pfd_overlap | `pfd.overlap_ns` | >= 0.2 ns | 0.284718 ns (at least 0.2) at ff_hot; 4 values from 0.28472 to 0.62593 | met |
| vco_device_voltage | `vco.max_terminal_v` | <= 1.98 V | 1.7897 V (at most 1.98) at ss_cold; 4 values from 1.7123 to 1.7897 | met |
| prescaler_divide_by_8 | `prescaler.ratio8` | >= 7.99 <= 8.01 | 8 (at least 7.99, at most 8.01) at tt; 4 values from 8 to 8 | met |
| prescaler_divide_by_9 | `prescaler.ratio9` | >= 8.99 <= 9.01 | 9 (at least 8.99, at most 9.01) at tt; 4 values from 9 to 9 | met |
| divclk_edges | `prescaler.rise_ps` | <= 100 ps | 73.9 ps (at most 100) at ss_cold; 4 values from 49.5 to 73.9 | met |
| hold_time_constant | `hold.tau_ns` | <= 45 ns | 38.0752 ns (at most 45) at ss_hot; 4 values from 22.305 to 38.075 | met |
| hold_leakage | `hold.leak_na` | <= 1 nA | 0.0925235 nA (at most 1) at ss_hot; 4 values from 0.001243 to 0.092523 | met |
| bias_current | `bias.current_ua` | <= 400 uA | 290.722 uA (at most 400) at ff_hot; 4 values from 216.38 to 290.72 | met |
| settle_start_phase | `settle.start_offset_ps` | >= -50 ps <= 50 ps | -48 ps (at least -50, at most 50) at ss_cold; 4 values from -48 to 8.927 | met |
| search_count | `search.count_error` | <= 1 counts | 0.533154 counts (at most 1) at tt; 4 values from 0.059877 to 0.53315 | met |

## CPU time

Wall time of one bench run at one corner, from the `run_min` figures of the CI run below
where a bench prints one, otherwise from single runs at tt while the benches were brought up.
In CI all eight cores were busy, which makes the long runs about twice as slow as alone.

| Bench | Minutes | What dominates |
|---|---|---|
| settle | 74 to 75 (CI) | 2 us of the whole loop at a 4 ps step after a 200 ns held start, and about 12 shorter runs for the band, Vlock, the locked offset and the start phase |
| lock | 69 to 74 (CI), one run a channel | as settle, at 2418 and 2470 MHz |
| search | 31 to 33 (CI) | 3.45 us of the whole loop at an 8 ps step, after a 250 ns run of each band |
| loop | 6 | 96 oscillator runs for Kvco, pump DC and filter AC |
| bands | 5 | 16 codes of 270 ns each in one ngspice session |
| cp | 5 | 30 mismatch samples of 10 s |
| startup | 2 | 800 ns of the oscillator, bias and hold from enable |
| prescaler | 2 | 16 short runs for the ratios and the mc window |
| others | under 0.5 | pfd, ota, hold, bias, vco, vco_noise, logic |

CI runs the corners and samples of every bench in parallel on the 8 cores. The whole CI run
took 110 minutes of wall time, far over the 30 minute aim and inside the 120 minute limit.
In that run signoff started the settle and search runs first and the two lock runs only
when two searches had finished, so the lock runs set the end. The lock bench now has the
largest `minutes` setting, the order that signoff appeared to follow.

## Running it

The project needs the tools of this machine image: ngspice 45 with d_cosim and `vlnggen`,
Verilator, Icarus Verilog, Magic, netgen, KLayout with its Python module, the sky130A PDK under
`$PDK_ROOT`, and the sign-off command `signoff`. Only a run whose last line is `SIGNOFF PASS`
is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which CI prints.

A new user types two commands. `make sim` installs the Python packages that the project
imports, builds the tables, the logic and the drawn core, and runs the whole loop on
transistors at typical, locking at 2444 MHz from a 60 mV start. It lists each ngspice run with
its simulated and CPU time as it ends, and plots frequency against time into
`doc/plots/settle_tt.png`. `make test` runs the tests exactly as CI does: pytest, then
`signoff run` on every configuration in `signoff/`. `make bench-NAME CORNER=ss_hot` runs one
bench at one corner.

## Layout of the repository

| Folder | Holds |
|---|---|
| `spice/` | one block a file, and the top level `chortune.spice` |
| `layout/` | the drawing scripts of cp_core and ota, and the finger merge of their extraction |
| `rtl/` | counters, band search and the d_cosim top `chortune_logic` |
| `benches/` | one deck or command a bench, and the measurement code they share |
| `gmid/` | the gm/ID sweep and the tables it writes |
| `signoff/` | the configuration, the copy of the locked limits, and `pending` |
| `tests/` | pytest of the measurement code and the search walk, `cases/`, `faults/` |
| `doc/` | design review, failure notes, plots |
