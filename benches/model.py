#!/usr/bin/env python3
"""Search and lock times and the reference spur from the real-number model, filled from
block runs on transistors at the corner."""
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import parameters  # noqa: E402
import simulate  # noqa: E402

# Reference-to-VCO phases of each power-up, in VCO cycles at the channel: eight steps
# across one divclk period move the count windows and the release through every phase.
PHASES = 8
# The record runs past the 10 us of the lock row, so a lock must hold beyond it. A run still
# unlocked at its end is run once more, longer, so a slow lock still gives a figure.
STOP = 11e-6
LONG_STOP = 30e-6
SPUR_CHANNEL = 2444e6
SPUR_PERIODS = 5


def block_parameters(corner):
    """Every model parameter from runs of the blocks, two ngspice runs at a time."""
    vmid = parameters.midpoint(corner.vdd)

    def short_runs():
        return {"STARTUP_TIME": parameters.startup(corner),
                "OVERLAP": parameters.pfd_overlap(corner, vmid),
                "PRESCALER_DELAY": parameters.prescaler_delay(corner),
                "hold": parameters.hold(corner),
                "pump": parameters.pump_dc(corner)}

    with ThreadPoolExecutor(max_workers=2) as pool:
        sweep = pool.submit(parameters.vco_table, corner)
        short = pool.submit(short_runs)
        voltages, frequencies = sweep.result()
        found = short.result()

    # the pump's charge and the filter's loads near lock at the middle channel
    band = parameters.ideal_band(voltages, frequencies, SPUR_CHANNEL, vmid)
    vlock = parameters.table_vlock(voltages, frequencies, band, SPUR_CHANNEL)
    pump_vctrl, iup, idn = found.pop("pump")
    icp = float(np.interp(vlock, pump_vctrl, (np.array(iup) + np.array(idn)) / 2))
    skews, charges = parameters.pump_charge(corner, vlock, icp)
    rz, cz, cp = parameters.filter_loads(corner, vlock, band)
    share, tau = parameters.varactor(corner, band, vlock)

    hold_voltage, hold_resistance = found.pop("hold")
    values = parameters.fixed_values()
    values.update(found)
    values.update({
        "VDD": corner.vdd, "VCTRL": voltages,
        "FREQUENCY": [f for band_frequencies in frequencies for f in band_frequencies],
        "PUMP_VCTRL": pump_vctrl, "IUP": iup, "IDN": idn,
        "CHARGE_VCTRL": vlock, "CHARGE_SKEW": skews, "CHARGE": charges,
        "RZ": rz, "CZ": cz, "CP": cp,
        "HOLD_VOLTAGE": hold_voltage, "HOLD_RESISTANCE": hold_resistance,
        "VARACTOR_SHARE": share, "VARACTOR_TAU": tau,
    })
    return values, {"band": band, "vlock": vlock}


def worst(results, key):
    """The run with the largest figure under key."""
    return max(results, key=lambda result: result[key])


def phase_spread(results):
    """The largest spread of lock time over the start phases of one channel, and its channel."""
    spreads = {}
    for result in results:
        low, high = spreads.get(result["channel"], (result["lock"], result["lock"]))
        spreads[result["channel"]] = (min(low, result["lock"]), max(high, result["lock"]))
    if not spreads:
        raise measure.MeasureError("no power-up to compare")
    channel = max(spreads, key=lambda key: spreads[key][1] - spreads[key][0])
    return spreads[channel][1] - spreads[channel][0], channel


def power_ups(folder):
    """Every channel at every phase: search and lock times, and the spur at 2444 MHz."""
    executable = simulate.compile_model(folder, "powerup_tb")
    results = []
    for channel_index, channel in enumerate(parameters.CHANNELS):
        for phase in range(PHASES):
            for stop in (STOP, LONG_STOP):
                name = f"powerup_{channel / 1e6:.0f}_{phase}_{stop * 1e6:.0f}"
                spur_periods = SPUR_PERIODS if channel == SPUR_CHANNEL else 0
                record = simulate.run_model(executable, folder, name, channel=channel_index,
                                            start_delay=phase / channel, stop=stop,
                                            spur_periods=spur_periods)
                try:
                    lock = simulate.lock_time(record, channel)
                    break
                except measure.MeasureError as error:
                    if stop == LONG_STOP:
                        raise measure.MeasureError(f"{name}: {error}") from None
            result = {"channel": channel, "phase": phase, "band": record["end"][1],
                      "search": simulate.search_time(record), "lock": lock}
            if channel == SPUR_CHANNEL:
                result["spur"], result["ripple"] = simulate.reference_spur(record)
                result["kvco"] = record["kvco"]
            results.append(result)
    return results


def main():
    corner = parameters.Corner.from_environment()
    started, cpu = time.time(), parameters.child_cpu()
    try:
        values, lock_point = block_parameters(corner)
        extracted = parameters.child_cpu()
        parameters.write_package(corner.folder, values)
        results = power_ups(corner.folder)
        zero = measure.zero_charge_skew(values["CHARGE_SKEW"], values["CHARGE"])
    except measure.MeasureError as error:
        raise SystemExit(f"model bench: {error}") from None

    search = worst(results, "search")
    lock = worst(results, "lock")
    spur = worst([result for result in results if "spur" in result], "spur")
    spread, spread_channel = phase_spread(results)
    frequencies = np.array(values["FREQUENCY"]).reshape(16, -1)
    kvco = np.diff(frequencies, axis=1) / np.diff(values["VCTRL"])
    pump_at_lock = np.interp(lock_point["vlock"], values["PUMP_VCTRL"],
                             (np.array(values["IUP"]) + np.array(values["IDN"])) / 2)
    figures = {
        "search_us": search["search"] * 1e6,
        "search_channel_mhz": search["channel"] / 1e6,
        "lock_us": lock["lock"] * 1e6,
        "lock_channel_mhz": lock["channel"] / 1e6,
        "lock_phase": lock["phase"],
        "lock_spread_us": spread * 1e6,
        "lock_spread_channel_mhz": spread_channel / 1e6,
        "spur_dbc": spur["spur"],
        "ripple_uv": spur["ripple"] * 1e6,
        "kvco_lock_mhz_v": spur["kvco"] / 1e6,
    }
    for channel in parameters.CHANNELS:
        mine = [r for r in results if r["channel"] == channel]
        figures[f"lock_{channel / 1e6:.0f}_us"] = max(r["lock"] for r in mine) * 1e6
        figures[f"band_{channel / 1e6:.0f}_min"] = min(r["band"] for r in mine)
        figures[f"band_{channel / 1e6:.0f}_max"] = max(r["band"] for r in mine)
    figures.update({
        "kvco_min_mhz_v": kvco.min() / 1e6,
        "kvco_max_mhz_v": kvco.max() / 1e6,
        "vlock_2444_v": lock_point["vlock"],
        "icp_ua": pump_at_lock * 1e6,
        "charge_zero_ps": zero * 1e12,
        "overlap_ns": values["OVERLAP"] * 1e9,
        "prescaler_delay_ns": values["PRESCALER_DELAY"] * 1e9,
        "hold_v": values["HOLD_VOLTAGE"],
        "hold_ohm": values["HOLD_RESISTANCE"],
        "startup_us": values["STARTUP_TIME"] * 1e6,
        "rz_kohm": values["RZ"] / 1e3,
        "cz_pf": values["CZ"] * 1e12,
        "cp_pf": values["CP"] * 1e12,
        "varactor_share": values["VARACTOR_SHARE"],
        "varactor_tau_ns": values["VARACTOR_TAU"] * 1e9,
        "extraction_cpu_min": (extracted - cpu) / 60,
        "model_cpu_min": (parameters.child_cpu() - extracted) / 60,
        "run_min": (time.time() - started) / 60,
    })
    print("* spur_dbc is an estimate from the model: the Vctrl ripple at 26 MHz through Kvco")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
