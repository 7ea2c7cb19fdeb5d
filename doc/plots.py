#!/usr/bin/env python3
"""Datasheet plots from the run folders of one signoff run (make plots RUN=... LABEL=...)."""
import csv
import glob
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import loop_run  # noqa: E402
import measure  # noqa: E402
import simulate  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
OUT = ROOT / "doc" / "plots"


def one(pattern):
    found = sorted(glob.glob(pattern))
    if not found:
        raise SystemExit(f"no record matches {pattern}")
    return Path(found[0])


def settling(run, label):
    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    for corner in CORNERS:
        data = measure.read_wrdata(one(f"{run}/spec/settle/{corner}/settle.dat"),
                                   ["time", "v(xtop.ref)"])
        half = float(np.max(data["v(xtop.ref)"])) / 2
        released = measure.crossings(data["time"], data["v(xtop.ref)"], half, "rise")
        mids, freqs = measure.period_frequency(loop_run.vco_cycles(data), released[1:])
        axis.plot((mids - released[0]) * 1e6, (freqs - 2444e6) / 1e3, marker=".", label=corner)
    axis.axhspan(-100, 100, color="0.85", label="within 100 kHz")
    axis.axvline(1.5, color="tab:red", linestyle="--", label="limit 1.5 us")
    axis.set_ylim(-3000, 3000)
    axis.set_xlabel("time after the releasing reference edge (us)")
    axis.set_ylabel("f - 2444 MHz (kHz)")
    axis.set_title(f"Settling, Vctrl and Cz 60 mV from lock, transistors\n({label})", fontsize=10)
    axis.legend(fontsize=7, ncol=2)
    axis.grid(True)
    save(figure, "datasheet_settling.png")


def bands(run, label):
    record = one(f"{run}/spec/bands/tt/bands_points.txt")
    points = {}
    for (code, vctrl), freq in measure.read_band_points(record).items():
        points.setdefault(code, []).append((vctrl, freq))
    if len(points) != 16:
        raise SystemExit(f"{record}: {len(points)} bands, 16 expected")
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for code, values in sorted(points.items()):
        vctrl, freq = zip(*sorted(values))
        axis.plot(vctrl, freq, marker=".", label=str(code))
    for channel in (2418, 2444, 2470):
        axis.axhline(channel, color="0.5", linestyle=":")
    axis.set_xlabel("Vctrl (V)")
    axis.set_ylabel("frequency (MHz)")
    axis.set_title(f"Frequency of every band at tt, transistors ({label})", fontsize=10)
    axis.legend(fontsize=6, ncol=4, title="code", title_fontsize=7)
    axis.grid(True)
    save(figure, "datasheet_bands.png")


def pump_mismatch(run, label):
    found = {corner: sorted(glob.glob(f"{run}/spec/cp/{corner}_sample_*/cp_mismatch.dat"))
             for corner in CORNERS}
    found = {corner: paths for corner, paths in found.items() if paths}
    if not found:
        raise SystemExit("no pump mismatch record")
    figure, axes = plt.subplots(1, len(found), sharey=True, squeeze=False,
                                figsize=(2 + 1.6 * len(found), 3), dpi=100)
    axes = axes[0]
    for axis, (corner, paths) in zip(axes, found.items()):
        for path in paths:
            data = measure.read_wrdata(path, ["v-sweep", "mismatch_vctrl"])
            axis.plot(data["v-sweep"], data["mismatch_vctrl"], color="tab:blue", alpha=0.3)
        axis.axhline(5, color="tab:red", linestyle="--")
        axis.axhline(-5, color="tab:red", linestyle="--")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("Vctrl (V)")
        axis.grid(True)
    axes[0].set_ylabel("(Iup - Idn) / Icp (%)")
    figure.suptitle(f"Pump mismatch, 30 samples, extracted pump ({label})", fontsize=9)
    save(figure, "datasheet_pump_mismatch.png")


def phase_margin(run, label):
    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    for corner in CORNERS:
        with open(one(f"{run}/spec/loop/{corner}/margins.csv")) as handle:
            rows = list(csv.DictReader(handle))
        codes = sorted({int(row["code"]) for row in rows})
        worst = [min(float(row["pm_deg"]) for row in rows if int(row["code"]) == code)
                 for code in codes]
        axis.plot(codes, worst, marker="o", label=corner)
    axis.axhline(55, color="tab:red", linestyle="--", label="limit 55 deg")
    axis.set_xlabel("band code")
    axis.set_ylabel("phase margin (deg), worst of 0.5, 0.8, 1.1 V")
    axis.set_title(f"Loop phase margin with the pump's gain near lock ({label})", fontsize=10)
    axis.legend(fontsize=7)
    axis.grid(True)
    save(figure, "datasheet_phase_margin.png")


def model_powerup(run, label):
    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    for channel in (2418, 2444, 2470):
        record = simulate.read_record(one(f"{run}/spec/model/tt/powerup_{channel}_0_*.rec"))
        mids, freqs = measure.period_frequency(record["vco"], record["ref"])
        start = record["en"]
        axis.plot((mids - start) * 1e6, (freqs - channel * 1e6) / 1e6, label=f"{channel} MHz")
        axis.axvline((record["cal_done"][0] - start) * 1e6, color="0.6", linestyle=":")
    axis.axhspan(-0.1, 0.1, color="0.85", label="within 100 kHz")
    axis.axvline(10, color="tab:red", linestyle="--", label="lock limit 10 us")
    axis.set_ylim(-40, 40)
    axis.set_xlabel("time after en (us); dotted: cal_done")
    axis.set_ylabel("f - channel (MHz)")
    axis.set_title(f"Model power-up at tt after the search ({label})", fontsize=10)
    axis.legend(fontsize=7)
    axis.grid(True)
    save(figure, "datasheet_model_powerup.png")


def powerup_beside_model(run, label, transistor_csv, transistor_label, channel=2470):
    """The transistors' power-up at tt (make powerup) and the model's from the same corner and
    channel, on one pair of axes, each with its lock time."""
    rows = list(csv.DictReader(open(transistor_csv)))
    if not rows:
        raise SystemExit(f"{transistor_csv}: no periods")
    time_us = np.array([float(row["time_us"]) for row in rows])
    error_mhz = np.array([float(row["frequency_mhz"]) for row in rows]) - channel
    record = simulate.read_record(one(f"{run}/spec/model/tt/powerup_{channel}_0_*.rec"))
    mids, freqs = measure.period_frequency(record["vco"], record["ref"])
    model_lock = simulate.lock_time(record, channel * 1e6) * 1e6
    try:
        transistor_lock = measure.settling_time(time_us * 1e-6, (error_mhz + channel) * 1e6,
                                                channel * 1e6, 100e3, time_us[-1] * 1e-6) * 1e6
    except measure.MeasureError as error:
        raise SystemExit(f"{transistor_csv}: {error}") from None

    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    axis.plot(time_us, error_mhz, label=f"transistors, lock {transistor_lock:.2f} us")
    axis.plot((mids - record["en"]) * 1e6, (freqs - channel * 1e6) / 1e6,
              label=f"model, lock {model_lock:.2f} us")
    axis.axhspan(-0.1, 0.1, color="0.85", label="within 100 kHz")
    axis.axvline(10, color="tab:red", linestyle="--", label="lock limit 10 us")
    axis.set_ylim(-40, 40)
    axis.set_xlabel("time after en (us)")
    axis.set_ylabel("f - channel (MHz)")
    axis.set_title(f"Power-up at {channel} MHz, tt\ntransistors: {transistor_label}; "
                   f"model: {label}", fontsize=8)
    axis.legend(fontsize=7)
    axis.grid(True)
    save(figure, "datasheet_powerup.png")


def save(figure, name):
    figure.tight_layout()
    figure.savefig(OUT / name)
    plt.close(figure)
    print(f"wrote doc/plots/{name}")


def main():
    if len(sys.argv) not in (3, 5):
        raise SystemExit("usage: plots.py RUN_FOLDER LABEL [POWERUP_CSV POWERUP_LABEL]")
    run, label = sys.argv[1:3]
    for plot in (settling, bands, pump_mismatch, phase_margin, model_powerup):
        plot(run, label)
    if len(sys.argv) == 5:
        powerup_beside_model(run, label, *sys.argv[3:5])


if __name__ == "__main__":
    main()
