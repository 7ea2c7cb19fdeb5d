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

## Results

RESULTS

## CPU time

One bench run at one corner on one core, as measured while the benches were brought up
(wall time of `signoff sim ... --corner tt`, with other runs sharing the machine):

| Bench | Minutes | What dominates |
|---|---|---|
| settle | CPU_SETTLE | 2 us of the whole loop at a 4 ps step, after about 10 short runs for the band, Vlock and the start phase |
| lock | CPU_LOCK per channel | as settle, once for 2418 and once for 2470 MHz |
| search | 25 | 3.45 us of the whole loop at an 8 ps step, after a 250 ns run of each band |
| loop | 6 | 96 oscillator runs for Kvco, pump DC and filter AC |
| bands | 5 | 16 codes of 270 ns each in one ngspice session |
| cp | 5 | 30 mismatch samples of 10 s |
| startup | 2 | 800 ns of the oscillator, bias and hold from enable |
| prescaler | 2 | 16 short runs for the ratios and the mc window |
| others | under 0.5 | pfd, ota, hold, bias, vco, vco_noise, logic |

CI runs every corner of a bench in parallel on the 8 cores. CI_TIME

## Running it

The project needs the tools of this machine image: ngspice 45 with d_cosim and `vlnggen`,
Verilator, Icarus Verilog, the sky130A PDK under `$PDK_ROOT`, and the sign-off command
`signoff`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed is listed in `signoff/pending`.

On a fresh machine:

```
apt-get install -y make g++ rsync
python3 -m pip install pytest numpy matplotlib
```

Then `make sim` runs the whole loop on transistors at typical, locking at 2444 MHz from a
60 mV start, and plots frequency against time into `doc/plots/settle_tt.png`. `make test` runs
the tests exactly as CI does: pytest, then `signoff run` on every configuration in `signoff/`.
`make bench-NAME CORNER=ss_hot` runs one bench at one corner.

## Layout of the repository

| Folder | Holds |
|---|---|
| `spice/` | one block a file, and the top level `chortune.spice` |
| `rtl/` | counters, band search and the d_cosim top `chortune_logic` |
| `benches/` | one deck or command a bench, and the measurement code they share |
| `gmid/` | the gm/ID sweep and the tables it writes |
| `signoff/` | the configuration, the copy of the locked limits, and `pending` |
| `tests/` | pytest of the measurement code, `cases/`, `faults/` |
| `doc/` | design review, failure notes, plots |
