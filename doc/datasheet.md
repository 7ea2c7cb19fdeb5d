# Chortune datasheet

Chortune is a 2.4 GHz integer-N charge-pump frequency synthesizer for SKY130. From a 26 MHz
reference it serves three ISM channels, 2418, 2444 and 2470 MHz (N = 93, 94 and 95), with an
NMOS cross-coupled LC VCO whose 16 capacitor bands are picked by a four-step counting search
after enable. The charge pump is untrimmed, and the band code is the only calibration. The
loop is third order (Rz in series with Cz, both across Cp), designed for 70 degrees at a 1 MHz
crossover.

```
 ref_in 26 MHz -> refbuf -+----------------------------> pfd -- up/dn --> cp_core --+-- vctrl --> vco, varactors, bank --> coil --> vcobuf --> lo_p/lo_n
                          |                               ^                ota -----+   filter                ^                      |
                          v                               | fdiv                      vhold             band[3:0]                    v
             chortune_logic: counters, band search -------+--- mc ---------------------------------------> prescaler 8/9 --> cml2cmos --> divclk
             hold, pump_en, band[3:0] --> logicbuf --> vhold, pfd reset, bank switches                                                   |
             <-----------------------------------------------------------------------------------------------------------------------------+
 bias (self-biased, start-up) --> VCO tail, buffer, prescaler, pump and OTA currents, varactor bias vvar
```

## Pins

The analog top level is `spice/chortune.spice`. The logic `chortune_logic` (`rtl/`) sits
beside it and reaches it only through the sky130_fd_sc_hd buffers of `logicbuf`.

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | one supply for every block |
| ref_in | in | CMOS, 0 to vdd | 26 MHz reference, from the crystal oscillator's square output |
| en | in | CMOS | bias enable; low switches every bias current off |
| lo_p, lo_n | out | CML | LO to the radio, benched with 50 fF on each |
| ref_l, divclk_l | out to the logic | CMOS | reference and prescaler output for the counters and the search |
| fdiv_l, mc_l, hold_l, pump_en_l, band3_l to band0_l | in from the logic | CMOS | divided clock, modulus control, Vctrl hold, pump release, band code |
| vctrl, vz | test | analog | control node and the filter's stored node, for probing only |

| Logic port | Direction | Function |
|---|---|---|
| en | in | power-up; low resets the logic |
| chan[1:0] | in | 0, 1, 2 select 2418, 2444, 2470 MHz; 3 is refused |
| force_band, band_in[3:0] | in | use band_in and skip the search |
| cal_done | out | the search has ended and the loop is released |
| chan_error | out | chan = 3 was refused |
| band[3:0] | out | the band in use |

## Operating range

| Quantity | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 105 C |
| Reference | 26 MHz |
| Channels | 2418, 2444, 2470 MHz |

Verification runs at four corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V,
105 C) and ff_hot (1.98 V, 105 C), with the resistor and capacitor corners moving with the
process.

## Results

Worst figure over the four corners unless a corner is named, from the CI run of 2026-12-22 on
commit 30d3d90 (10 ps step in the whole-loop runs), which ended `SIGNOFF OPEN`: the settling,
locked-error, outer-channel and model-agreement rows are not met. They start with Vctrl and Cz
together 60 mV from the loop's locked voltage, as the hold leaves the filter after the search,
released by the logic at the slowest release phase that the model finds. Source: X is
transistors with the extracted pump and OTA, S is schematic transistors, M the real-number
model.

| Quantity | Limit | Figure | Source |
|---|---|---|---|
| Settling to 100 kHz at 2444 MHz, from Vctrl and Cz 60 mV from lock, released by the logic | 1.5 us | not met from this start: not within 100 kHz by 2 us at any corner | X |
| Locked error at 2444 MHz, 1.5 to 2 us, same start | 100 kHz | not met: 1086 kHz (ss_hot), 850 kHz at tt | X |
| Locked error at 2418 and 2470 MHz, tt, same start | 100 kHz | not met: 930 kHz (2418 MHz), 882 kHz (2470 MHz) | X |
| Power, locked at 2444 MHz, tt | 24 mW | 13.5 mW | X |
| Last search step, code error | 1 code | 1 (ss_cold) | S |
| Last search step, time | 0.8 us | 0.731 us | S |
| Band search after power-up, every channel | 3.5 us | 3.21 us | M |
| Lock within 100 kHz after power-up, every channel | 10 us | 8.32 us (ss_hot) | M |
| Model settling against the transistors, tt, same start | 15 % | no value: the transistors do not settle by 2 us; the model takes 3.39 us from their start | M, X |
| Reference spur (stretch, estimate) | -55 dBc | -50.6 dBc (ss_cold), not met | M |
| Channel inside a band, margin | 0 MHz | 33.0 MHz (ss_cold) | S |
| Band overlap | 30 % of a step | 288 % (ss_cold) | S |
| Pump up/down mismatch, mean plus 3 sigma of 30 | 5 % | 4.16 % (ss_cold) | X |
| Phase margin, every band, gain near lock | 55 deg | 60.5 deg (ff_hot) | X |
| VCO phase noise at 1 MHz (stretch, Leeson estimate) | -110 dBc/Hz | -115.6 dBc/Hz (ss_hot) | S |
| Dummy-node OTA phase margin | 60 deg | 68.5 deg (ff_hot) | X |
| Start-up after enable | 0.3 us | 0.271 us (ss_hot) | S |
| Largest voltage on a 1.8 V device of the oscillator | 1.98 V | 1.851 V (ss_cold) | S |
| Phase detector reset overlap | 0.2 ns | 0.553 ns (ff_hot) | X |
| Logic: reset test, self-checking bench | 0 | 0 unknown outputs, 0 failures | RTL |
| Logic in the stock flow: violations, set-up slack | 0 | 0, 0.149 ns | flow |
| Logic in the stock flow: hold slack | 0 ns | 0.105 ns | flow |
| Power-up on transistors, tt, 2470 MHz (not gated) | 3.5 us, 10 us | search 3.20 us, lock 6.31 us | X |

## Curves

Settling at the four corners from Vctrl and Cz 60 mV above lock, released at the slowest
phase, and the model's power-up at tt after the search, from the CI run above. At every corner
the frequency is still 0.6 to 0.8 MHz below the channel at 2 us; the start's charge on Cz
returns through the closed-loop pole beside the filter's zero (`doc/notes/settle-start-at-rest.md`).

![settling](plots/datasheet_settling.png)
![model power-up](plots/datasheet_model_powerup.png)

The whole top level on transistors from en at tt and 2470 MHz (`make powerup`, 10 ps step),
beside the model's power-up at the same corner and channel (the first of its eight phases).
The transistors finish the search at 3.20 us and lock within 100 kHz from 6.31 us, the model
from 6.38 us (`doc/notes/powerup.md`). The two lock times are reported here and not gated.

![power-up on transistors and in the model](plots/datasheet_powerup.png)

Frequency against Vctrl for every band at tt, phase margin of every band with the pump's gain
near lock, and pump mismatch over Vctrl at the four corners, from the same CI run:

![bands](plots/datasheet_bands.png)
![phase margin](plots/datasheet_phase_margin.png)
![pump mismatch](plots/datasheet_pump_mismatch.png)

The drawn pump core and OTA:

![cp_core](plots/cp_core_layout.png) ![ota](plots/ota_layout.png)

The plots are drawn by `doc/plots.py` from the run folders.

## Integration

**Coil.** The tank coil is outside the drawn core, a centre-tapped 3 nH (two 1 nH halves at
k = 0.5) with Q = 10 at 2.44 GHz, centre tap on vdd. The bands and the phase margin are
designed with this coil, and a coil of another inductance or Q moves every band.

**Supply.** One supply feeds the oscillator, the divider, the pump and the logic. The
oscillator's amplitude is held so that no terminal pair of a 1.8 V device sees more than
1.98 V, which is also the top of the supply range.

**Reference.** ref_in takes a rail-to-rail square wave. The phase detector compares its
rising edges, so a duty cycle far from 50% costs nothing but the logic's reference clock sees
both edges.

**Band code storage.** cal_done marks the end of the search. A host that hops between
channels can read band, store it, and later set force_band with band_in to skip the search;
the loop is then released on the first reference edge after en.

**Search bias.** Each search step keeps its bit only while the count over 16 reference
cycles is above 2N, and one count is 13 MHz of VCO frequency. A band whose mid-supply
frequency lies less than a count above the channel can therefore lose its bit, and the loop
then locks in the next band up in frequency, at a lower Vctrl. A power-up run of the whole top
level at tt on 2418 MHz, made outside CI during the review of the drawn core, ended on code 7
instead of 8 this way and locked at Vctrl 0.763 V. That is within the one-code limit of the
search, and the bands overlap enough to hold every channel from either band.

## What is not verified

Every figure here comes from simulation with the kit's models. What has not been shown:

- Only the charge pump core and its OTA are drawn, checked and extracted (capacitance only).
  Every other block is a schematic with estimated wire loads, the coil is a lumped model, and
  there is no layout or LVS of the whole IP.
- Mismatch is sampled for the pump alone (30 fixed-seed samples a corner). The oscillator,
  divider, search and bias run at their nominal devices.
- Settling and locked error are shown at 2444 MHz at the four corners, and on 2418 and
  2470 MHz at tt only, each from its slowest release phase; none meets its row.
- The search and lock times after power-up (3.5 and 10 us) rest on the model at every
  channel and corner. The whole top level on transistors has been powered up once, at tt on
  2470 MHz.
- The phase noise is a Leeson estimate from .noise, and the reference spur an estimate from the
  model's Vctrl ripple. The model has no noise. Reference jitter, supply noise and substrate
  coupling are not simulated.
- The whole-loop runs and the model give every logic output the flow's slow-corner delay (mc
  2.8 ns, the rest 1.8 ns) at every corner. The flow shows mc inside the prescaler's window at
  its slow and fast Liberty corners, and the prescaler bench measures that window at each
  transistor corner.
- The prescaler bench drives the prescaler from an ideal sine of 0.4 V through 200 ohm, more
  than the VCO buffer gives (0.25 to 0.31 V). The whole-loop runs use the real buffer.
