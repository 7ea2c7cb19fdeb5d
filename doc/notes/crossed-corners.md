# Crossed corners

The signed-off corners move process, supply, temperature and the passives together. We ran the
short block benches once, outside CI, at four crossings that the specification's ranges also
allow, through a scratch configuration with the same cells and decks.

| Crossing | Process | vdd | Temperature | res, cap |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.98 V | -40 C | high |
| ff_hot_lv | ff | 1.62 V | 105 C | low |
| ss_hot_lowrc | ss | 1.62 V | 105 C | low |
| ff_cold_highrc | ff | 1.98 V | -40 C | high |

The runs used the schematics of cp_core and ota and the older loop break in the ota bench. The
bias block was being changed in the same tree while they ran, so the cp and ota figures come
from either the first bias or a draft of the regulated one.

| Figure (limit) | ss_cold_hv | ff_hot_lv | ss_hot_lowrc | ff_cold_highrc |
|---|---|---|---|---|
| pfd.overlap_ns (at least 0.2) | 0.380 | 0.386 | 0.609 | 0.259 |
| hold.tau_ns (at most 45) | 34.2 | 22.9 | 23.6 | 33.9 |
| hold.leak_na (at most 1) | 0.002 | 0.092 | 0.093 | 0.002 |
| cp.mismatch_pct, no mismatch (at most 5) | 0.51 | 1.37 | 0.83 | 0.55 |
| ota.pm_deg (at least 60) | 88.5 | 77.3 | 78.9 | 87.8 |
| prescaler.ratio8, ratio9 | 8, 9 | 8, 9 | no divclk | 8, 9 |
| prescaler.rise_ps (at most 100) | 52.5 | 60.1 | no divclk | 47.1 |
| prescaler.ratio8, ratio9, wider hold pair | 8, 9 | 8, 9 | 8, 9 | 8, 9 |
| prescaler.rise_ps, wider hold pair | 52.5 | 60.1 | 69.8 | 47.0 |
| bias.current_ua (at most 400) | 352.8 | 355.7 | 377.7 | 334.8 |
| vco.max_terminal_v (at most 1.98) | 1.861 | 1.727 | 1.953 | 1.772 |
| startup.ready_us (at most 0.3) | 0.208 | 0.171 | 0.181 | 0.196 |

Every row holds at the crossings except the prescaler at ss_hot_lowrc. There the CML outputs
swing between about 1.23 and 1.62 V at the input but divclk stays high at 2.86 GHz and toggles
once at 2.2 GHz. The same failure came back with the 53 uA that the bias block gives at that
crossing in place of the bench's 50 uA. The divide-by-2 latches had too little hold-pair gain
to regenerate there (see `prescaler-crossed-regeneration.md`). With the wider hold pair the
prescaler divides at all four crossings and the four locked corners, with divclk rising in
69.8 ps at ss_hot_lowrc.

The bias, vco and startup benches ran later at the same crossings, on the regulated bias and
the retimed logic buffers, and hold every row there. The highest terminal voltage in the VCO
is 1.953 V at ss_hot_lowrc, where the amplitude is largest. The bands, search and loop benches
and the whole loop were not run at the crossings.
