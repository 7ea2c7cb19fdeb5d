#!/usr/bin/env python3
"""Whole four-step band search on transistors at 2444 MHz, against the bands' own sweep."""
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import loop_run  # noqa: E402
import measure  # noqa: E402

CHANNEL = 2444e6

# The search needs counts, not phase, so it takes a coarser step than the settling runs.
# The band sweep uses the same step, so both see the same numerical frequency error.
MAX_STEP = "8p"
BAND_NODES = [f"v(xtop.band{bit})" for bit in (3, 2, 1, 0)]
COUNT_NODES = [f"v(count{bit})" for bit in range(7, -1, -1)]


def level(data, node, at, vdd):
    return int(np.interp(at, data["time"], data[node]) > vdd / 2)


def word(data, nodes, at, vdd):
    value = 0
    for node in nodes:
        value = 2 * value + level(data, node, at, vdd)
    return value


def ideal_code(corner):
    """Highest code whose frequency at mid-supply is at least the channel, from all 16 bands.

    Each band runs for 250 ns with the oscillator, its buffer and the bias of the same
    netlist, so that the varactor and bank bias networks have settled.
    """
    freqs = [loop_run.steady_state(corner, code, corner.vdd / 2, max_step=MAX_STEP,
                                   with_frequency=True)[1] for code in range(16)]
    above = [code for code, freq in enumerate(freqs) if freq >= CHANNEL]
    return (max(above) if above else 0), freqs


def main():
    corner = loop_run.Corner.from_environment()
    started = time.time()
    ideal, freqs = ideal_code(corner)

    stop = 3.45e-6
    mid = corner.vdd / 2
    data = loop_run.simulate(corner, "search", code=0, stop=stop, vctrl=mid, vz=mid, mode="search",
                             channel=CHANNEL,
                             extra=BAND_NODES + ["v(cal_done)"] + COUNT_NODES, max_step=MAX_STEP)
    vdd = corner.vdd
    time_axis = data["time"]
    done = measure.crossings(time_axis, data["v(cal_done)"], vdd / 2, "rise")
    last_trial = measure.crossings(time_axis, data["v(xtop.band0)"], vdd / 2, "rise")
    if done.size == 0 or last_trial.size == 0:
        raise SystemExit("the search did not reach its fourth step or did not finish")
    final = word(data, BAND_NODES, done[0] + 5e-9, vdd)
    count = word(data, COUNT_NODES, done[0] + 5e-9, vdd)

    # The fourth window opens one reference period after the edge that set the trial bit
    ref_edges = measure.crossings(time_axis, data["v(xtop.ref)"], vdd / 2, "rise")
    setting = ref_edges[ref_edges < last_trial[0]][-1]
    opened = ref_edges[ref_edges > setting + loop_run.TREF / 2][0]
    closed = opened + 16 * loop_run.TREF
    cycles = loop_run.vco_cycles(data)
    window_freq = measure.mean_frequency(cycles, opened, closed)
    expected = window_freq * 16 * loop_run.TREF / 8

    figures = {
        "ideal_code": ideal,
        "final_code": final,
        "code_error": abs(final - ideal),
        "step_us": (done[0] - last_trial[0]) * 1e6,
        "last_count": count,
        "expected_count": expected,
        "count_error": abs(count - expected),
        "f_ideal_mhz": freqs[ideal] / 1e6,
        "run_min": (time.time() - started) / 60,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
