#!/usr/bin/env python3
"""Frequency against time of a settle run, averaged over each reference period."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop_run  # noqa: E402
import measure  # noqa: E402


def main():
    if len(sys.argv) != 5:
        raise SystemExit("usage: plot_settle.py SETTLE.dat CHANNEL_MHZ OUT.png RUN_LABEL")
    data = measure.read_wrdata(sys.argv[1], ["time", "v(xtop.ref)", "v(vctrl)"])
    channel = float(sys.argv[2]) * 1e6
    half = float(np.max(data["v(xtop.ref)"])) / 2
    released = measure.crossings(data["time"], data["v(xtop.ref)"], half, "rise")
    edges = released[1:]
    mids, freqs = measure.period_frequency(loop_run.vco_cycles(data), edges)
    # Vctrl averaged over each reference period, against its ripple and the pump's pulses
    vctrl = [np.mean(data["v(vctrl)"][(data["time"] >= a) & (data["time"] < b)])
             for a, b in zip(edges[:-1], edges[1:])]
    start = released[0]
    settled = measure.settled_or_end(mids, freqs, channel, 100e3, start + 2e-6)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    top.plot((mids - start) * 1e6, (freqs - channel) / 1e3, marker=".")
    top.axhspan(-100, 100, color="0.85", label="within 100 kHz")
    if settled is None:
        top.plot([], [], " ", label="not within 100 kHz by 2 us")
    else:
        top.axvline((settled - start) * 1e6, color="tab:green",
                    label=f"settled at {(settled - start) * 1e6:.3f} us")
    top.axvline(1.5, color="tab:red", linestyle="--", label="limit 1.5 us")
    top.legend(loc="upper right", fontsize=8)
    top.set_ylabel("f - channel (kHz)")
    top.set_ylim(-3000, 3000)
    top.grid(True)
    bottom.plot((mids - start) * 1e6, vctrl, marker=".")
    bottom.set_ylabel("mean Vctrl (V)")
    bottom.set_xlabel("time after the releasing reference edge (us)")
    bottom.grid(True)
    top.set_title(f"Settling at {channel / 1e6:.0f} MHz, Vctrl and Cz 60 mV from lock, tt\n"
                  f"({sys.argv[4]})", fontsize=10)
    figure.tight_layout()
    figure.savefig(sys.argv[3])


if __name__ == "__main__":
    main()
