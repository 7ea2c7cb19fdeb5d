# Drawn core

cp_core and ota are drawn by `layout/cp_core.py` and `layout/ota.py` with klayout.db, on the shared finger rows, guard rings and routing of `layout/devices.py`. `make layout` writes both GDS files into `build/layout/`, and `python3 layout/plot.py` (with klayout's Python module) redraws the two plots in `doc/plots/`.

Every matched group is one or more rows of equal fingers. Two fingers share each drain and the sources are shared along the row, so a unit is two fingers. Each row ends in a dummy finger on both sides, with its gate, source and drain on the row's supply, and sits in its own tap ring (p+ in the substrate round nfets, n+ in the n-well round pfets). Pairs whose sources differ (the cascodes) are cut into islands, with a dummy island at each end. The gates of a row meet on a poly bar under the diffusion; a second gate net, in a differential or steering pair, is taken out on pads between the diffusion and the bar. Every source and drain strip goes up on its own met1 strap to a met2 bus of its net above the ring, and every bus runs right to a met3 trunk of its net. Ports are labelled on their trunks. The pump's current nets (out, dummy, tail_p, tail_n, vdd and vss) have 1 um buses and 1.5 um trunks.

| Devices | Unit | Arrangement |
|---|---|---|
| cp_core xn0, xn1 | 2 x 2.5/2 | ABBA |
| cp_core xnd, xndn | 2 x 7.5/2 | ABBA ABBA |
| cp_core xndc, xndcn (lvt) | 2 x 12.5/0.5 | ABBA three times, islands |
| cp_core xnso, xnsd | 2 x 2.5/0.15 | ABBA |
| cp_core xpso, xpsd | 2 x 7.5/0.15 | ABBA |
| cp_core xprep | 2 x 7.5/0.15 | two units between dummy islands |
| cp_core xpup (A), xpdn (B), xp0 (C) | 2 x 10/1, xp0 2 x 8/1 | ABABABABAB over CC over BABABABABA |
| ota xnb, xntail, xnbp, xnbc, xnout | 2 x 2/1 | four rows, point-symmetric, the four bias units at the centre of each row |
| ota xpb, xptail, xpbc, xpfl, xpfr | 2 x 1.25/1 | two rows, the lower one the upper reversed |
| ota xnin, xnip (lvt) and xpin, xpip | 2 x 5/0.5 | ABBA |
| ota xpcl, xpcr and xncl, xncr | 2 x 2.5/0.5 and 2 x 1.5/0.5 | ABBA, islands |
| ota xnsl, xnsr | 2 x 1.5/1 | ABBA |
| ota xpout | 2 x 10/0.25 | ten units |

In the multi-row arrays the lower rows are the upper ones reversed, so every device has its centroid at the array's centre in both directions. The Miller capacitor (22 x 22 um cap_mim_m3_1) and its 2 kOhm res_high_po lie under the OTA's rows.

| Cell | Size | Area | Wiring capacitance (Magic, c only) |
|---|---|---|---|
| cp_core | 68.7 x 141.4 um | 9716 um2 | 684 fF |
| ota | 61.2 x 184.0 um | 11267 um2 | 884 fF |

`signoff/cp_core.toml` and `signoff/ota.toml` hold the DRC (KLayout deck and Magic's full rules), LVS and a block row each: the pump's up/down mismatch with an ideal 25 uA reference, and the OTA's phase margin as a follower with an ideal 10 uA reference. `signoff/chortune.toml` gives both cells their layout, so every bench of the loop simulates the extracted netlists.

## Results on the extracted netlists

Both configurations end with SIGNOFF PASS. The planted layout fault `tests/faults/down_mirror_finger.patch` is caught by LVS. The loop's cp and ota benches were run one corner at a time with `signoff sim signoff/chortune.toml`; the cp figure is mean plus 3 sigma over the samples shown.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| core_mismatch (block row, 30 samples), % | 2.49 | 2.82 | 2.49 | 2.59 |
| follower_stability (block row), deg | 73.0 | 80.7 | 75.4 | 67.8 |
| cp.mismatch_pct, % | 2.66 (30 samples) | 2.46 (30) | 2.52 (10) | 2.82 (10) |
| ota.pm_deg, deg | 75.9 | 83.9 | 74.8 | 68.9 |

With the pump mirror slip (`tests/faults/pump_mirror_slip.patch`) applied to a copy and rebuilt by `make layout`, the cp bench gave 11.7% at tt (4 samples), against the 5% limit.

## Merged fingers in the loop

The extraction holds every two-finger unit and every dummy as a transistor of its own: 130 in
cp_core and 238 in the OTA, against 14 and 25 in the schematics. In the whole loop that
doubled the cost of a time step (2.5 against 1.1 CPU-s a simulated ns at 8 ps). `make layout`
therefore also runs `signoff extract` and `layout/merge.py`, which adds up the fingers that
share their nets, model and length, drops devices whose four terminals sit on one net, and
keeps every wiring capacitor. `signoff/chortune.toml` names the result as each cell's
`extracted` netlist, which signoff matches against the schematic before it is simulated. The
cp bench gave 2.67% at tt with 30 samples on the merged netlist, against 2.66% on Magic's.
