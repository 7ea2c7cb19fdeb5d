"""Waveform measurements shared by the loop benches."""
import math
import re
from pathlib import Path

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(ValueError):
    """A waveform or log that cannot give the figure asked for."""


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not header or not rows:
        raise MeasureError(f"{path}: no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable row ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape} does not match header {header}")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path}: missing {missing}")
    return columns


def read_figures(text):
    """Every 'name = number' line of an ngspice log."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(rf"\s*(\w+)\s*=\s*({NUMBER})\s*", line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def crossings(time, value, level=0.0, edge="rise"):
    """Linearly interpolated times where value crosses level on the given edge."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.size != value.size or time.size < 2:
        raise MeasureError("crossings need two equal arrays of at least two points")
    if edge == "rise":
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    elif edge == "fall":
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    else:
        raise MeasureError(f"unknown edge {edge!r}")
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (t1 - t0) * (-v0) / (v1 - v0)


def cycle_phase(cycle_times, at):
    """VCO cycles elapsed at the times 'at', interpolated between rising crossings."""
    cycle_times = np.asarray(cycle_times, dtype=float)
    at = np.asarray(at, dtype=float)
    if cycle_times.size < 2:
        raise MeasureError("fewer than two VCO cycles")
    if at.min() < cycle_times[0] or at.max() > cycle_times[-1]:
        raise MeasureError("a reference edge lies outside the VCO record")
    return np.interp(at, cycle_times, np.arange(cycle_times.size, dtype=float))


def period_frequency(cycle_times, edges):
    """Frequency averaged over each reference period: (mid times, frequencies in Hz)."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("fewer than two reference edges")
    phase = cycle_phase(cycle_times, edges)
    return (edges[:-1] + edges[1:]) / 2, np.diff(phase) / np.diff(edges)


def settling_time(times, freqs, target, tolerance, until):
    """Time at which the frequency last enters target +- tolerance and stays there to 'until'.

    The crossing is interpolated between the last period outside the band and the first
    inside it. Fails if the record ends before 'until' or is outside the band at its end.
    """
    times = np.asarray(times, dtype=float)
    error = np.abs(np.asarray(freqs, dtype=float) - target)
    if times.size == 0 or times[-1] < until - (times[-1] - times[-2] if times.size > 1 else 0):
        raise MeasureError(f"record ends at {times[-1] if times.size else 0:.3e} s, before {until:.3e} s")
    inside = error <= tolerance
    window = times <= until
    if not inside[window][-1]:
        raise MeasureError("frequency is outside the band at the end of the record")
    outside = np.nonzero(~inside & window)[0]
    if outside.size == 0:
        return float(times[0])
    last = outside[-1]
    e0, e1 = error[last], error[last + 1]
    t0, t1 = times[last], times[last + 1]
    return float(t0 + (t1 - t0) * (e0 - tolerance) / (e0 - e1))


def settled_or_end(times, freqs, target, tolerance, until):
    """settling_time, or None where the frequency is still outside the band at 'until'. A
    record that ends early still fails."""
    times = np.asarray(times, dtype=float)
    error = np.abs(np.asarray(freqs, dtype=float) - target)
    if times.size < 2 or times[-1] < until - (times[-1] - times[-2]):
        end = times[-1] if times.size else 0.0
        raise MeasureError(f"record ends at {end:.3e} s, before {until:.3e} s")
    if not np.all(np.isfinite(error)):
        raise MeasureError("a period frequency is not a number")
    if error[times <= until][-1] > tolerance:
        return None
    return settling_time(times, freqs, target, tolerance, until)


def tail_error(times, freqs, target, start, stop):
    """Mean of the absolute frequency error over the periods centred from start to stop."""
    times = np.asarray(times, dtype=float)
    error = np.abs(np.asarray(freqs, dtype=float) - target)
    keep = (times >= start) & (times <= stop)
    if keep.sum() < 2 or not np.all(np.isfinite(error[keep])):
        raise MeasureError(f"too few periods from {start:.3e} to {stop:.3e} s")
    return float(np.mean(error[keep]))


def slowest(cases):
    """The case of the longest settling, and of the larger tail error where two are equal.
    Each case is a dict with at least 'settle' and 'error'."""
    if not cases:
        raise MeasureError("no settling case to choose from")
    for case in cases:
        try:
            numbers = [float(case["settle"]), float(case["error"])]
        except (KeyError, TypeError, ValueError):
            raise MeasureError(f"settling case without a settle time and error: {case!r}") from None
        if not np.all(np.isfinite(numbers)):
            raise MeasureError(f"settling case with a value that is not a number: {case!r}")
    return max(cases, key=lambda case: (case["settle"], case["error"]))


def settled_from(freqs, limit):
    """First period from which the frequency moves by less than limit a period.

    Fails unless at least the last two periods are settled, so a record that still drifts
    at its end never gives a reading.
    """
    freqs = np.asarray(freqs, dtype=float)
    if freqs.size < 3:
        raise MeasureError("fewer than three periods to judge the drift")
    steps = np.abs(np.diff(freqs))
    moving = np.nonzero(steps >= limit)[0]
    first = 0 if moving.size == 0 else int(moving[-1]) + 1
    if freqs.size - first < 3:
        raise MeasureError(f"still drifting by {steps[-1] / 1e3:.0f} kHz a period at the end, "
                           f"against {limit / 1e3:.0f} kHz")
    return first


def mean_frequency(cycle_times, start, stop):
    """Mean frequency from VCO cycles between two times."""
    phase = cycle_phase(cycle_times, [start, stop])
    return float((phase[1] - phase[0]) / (stop - start))


def locked_voltage(vctrl, frequency, target, kvco):
    """Control voltage at which the loop would sit on target, from its mean control voltage and
    mean frequency over the same stretch and the oscillator's gain, so that a loop still off its
    channel at the end of its record gives its locked value too."""
    values = [vctrl, frequency, target, kvco]
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise MeasureError(f"locked voltage from values that are not numbers: {values!r}")
    if kvco <= 0:
        raise MeasureError(f"oscillator gain {kvco!r} is not positive")
    return vctrl - (frequency - target) / kvco


def secant(v1, f1, v2, f2, target):
    """Control voltage that gives the target frequency, from two points."""
    if f1 == f2:
        raise MeasureError("equal frequencies at two control voltages")
    return v1 + (target - f1) * (v2 - v1) / (f2 - f1)


def check_start(vctrl, vz, vlock, side, offset=0.060, over=0.0):
    """Start of the settling record: both nodes on 'side' of vlock (+1 above, -1 below), each
    from 3 mV under 'offset' to 'over' above it."""
    if side not in (1, -1):
        raise MeasureError(f"side {side!r} is neither 1 nor -1")
    low, high = offset - 0.003, offset + over
    problems = []
    for name, value in (("Vctrl", vctrl), ("Vz", vz)):
        away = side * (value - vlock)
        if not low <= away <= high:
            problems.append(f"{name} is {1e3 * (value - vlock):+.2f} mV from lock, not "
                            f"{side * low * 1e3:+.0f} to {side * high * 1e3:+.0f} mV")
    return problems


def power(time, current, vdd, start, stop):
    """Mean supply power in W from a supply current record between two times."""
    time = np.asarray(time, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 2:
        raise MeasureError("too few points for power")
    return float(vdd * np.trapezoid(current[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


def phase_margin(freq, loop_gain):
    """Phase margin in degrees at the first unity crossing of a complex loop gain."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(loop_gain)
    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if below.size == 0:
        raise MeasureError("loop gain never crosses unity")
    k = below[0]
    x0, x1 = math.log(freq[k]), math.log(freq[k + 1])
    m0, m1 = math.log(magnitude[k]), math.log(magnitude[k + 1])
    crossing = x0 + (x1 - x0) * (0 - m0) / (m1 - m0)
    phase = np.unwrap(np.angle(loop_gain))
    at = np.interp(crossing, [x0, x1], [phase[k], phase[k + 1]])
    return float(180.0 + math.degrees(at)), float(math.exp(crossing))


def ripple_amplitude(time, value, freq, points_per_period=4096):
    """Peak amplitude of the component at freq, over the whole periods at the record's end.

    The record is resampled on an even grid and a steady drift is taken out first, so a
    loop still settling slowly does not leak into the reference tone.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size != value.size or time.size < 4 or np.any(np.diff(time) < 0):
        raise MeasureError("ripple needs two equal, time-ordered arrays of at least four points")
    periods = int(np.floor((time[-1] - time[0]) * freq + 1e-9))
    if periods < 1:
        raise MeasureError("the record is shorter than one period")
    grid = time[-1] - np.arange(periods * points_per_period, 0, -1) / (freq * points_per_period)
    samples = np.interp(grid, time, value)
    if periods > 1:
        # the means of the first and last periods hold no tone, only the drift
        first = np.mean(samples[:points_per_period])
        last = np.mean(samples[-points_per_period:])
        slope = (last - first) / ((periods - 1) / freq)
        samples = samples - slope * (grid - grid[0])
    return float(2 * np.abs(np.mean(samples * np.exp(-2j * np.pi * freq * grid))))


def spur_dbc(kvco, amplitude, fref):
    """Narrow-band FM sideband of a control ripple of peak amplitude at fref, in dBc."""
    if kvco <= 0 or amplitude <= 0 or fref <= 0:
        raise MeasureError(f"no spur from Kvco {kvco}, ripple {amplitude} and fref {fref}")
    return float(20 * math.log10(kvco * amplitude / (2 * fref)))


def period_charges(time, current, ref_edges, fdiv_edges, period):
    """Charge over the reference period centred on each ref edge, and the skew of the fdiv
    edge nearest to it (fdiv minus ref). Edges without an fdiv edge within half a period are
    left out."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    fdiv_edges = np.asarray(fdiv_edges, dtype=float)
    if time.size != current.size or time.size < 2 or fdiv_edges.size == 0:
        raise MeasureError("period charges need a current record and fdiv edges")
    skews, charges = [], []
    for edge in ref_edges:
        nearest = fdiv_edges[np.argmin(np.abs(fdiv_edges - edge))]
        if abs(nearest - edge) >= period / 2:
            continue
        if edge - period / 2 < time[0] or edge + period / 2 > time[-1]:
            continue
        grid = np.linspace(edge - period / 2, edge + period / 2, 20001)
        charges.append(float(np.trapezoid(np.interp(grid, time, current), grid)))
        skews.append(float(nearest - edge))
    return np.array(skews), np.array(charges)


def zero_charge_skew(skews, charges):
    """Skew of zero charge, interpolated between the two neighbouring points whose charges
    change sign. The charge must rise with the skew there."""
    order = np.argsort(skews)
    skews, charges = np.asarray(skews, float)[order], np.asarray(charges, float)[order]
    if skews.size < 2 or not np.isfinite(charges).all():
        raise MeasureError("zero charge needs at least two finite points")
    for index in range(skews.size - 1):
        q0, q1 = charges[index], charges[index + 1]
        if q0 <= 0 <= q1 and q1 > q0:
            s0, s1 = skews[index], skews[index + 1]
            return float(s0 - q0 * (s1 - s0) / (q1 - q0))
    raise MeasureError(f"no rising zero of the charge between {skews[0] * 1e12:.0f} and "
                       f"{skews[-1] * 1e12:.0f} ps")


def slope_near(skews, charges, center, half_width, least=3):
    """Least-squares slope of the charge over skew within half_width of center. The window
    must lie inside the swept skews."""
    skews, charges = np.asarray(skews, float), np.asarray(charges, float)
    if skews.size == 0 or center - half_width < skews.min() or center + half_width > skews.max():
        raise MeasureError(f"window {center * 1e12:.0f} +- {half_width * 1e12:.0f} ps leaves the "
                           "swept skews")
    near = np.abs(skews - center) <= half_width
    if near.sum() < least:
        raise MeasureError(f"only {near.sum()} points within {half_width * 1e12:.0f} ps")
    return float(np.polyfit(skews[near], charges[near], 1)[0])


def pump_passes(folder, vdd, period=1 / 26e6):
    """Skews and charges of both passes, and Iup and Idn from the coarse pass's DC periods."""
    folder = Path(folder)
    columns = ["time", "i(vctrl)", "v(ref)", "v(fdiv)"]
    coarse = read_wrdata(folder / "pump_coarse.dat", columns)
    fine = read_wrdata(folder / "pump_fine.dat", columns)
    results = []
    for data in (coarse, fine):
        ref = crossings(data["time"], data["v(ref)"], vdd / 2, "rise")
        fdiv = crossings(data["time"], data["v(fdiv)"], vdd / 2, "rise")
        results.append((data, ref, fdiv))

    # DC periods: up held on after the second ref edge, down before the third
    data, ref, _ = results[0]
    if ref.size < 11:
        raise MeasureError(f"coarse pass has {ref.size} ref edges, 11 expected")
    time, current = data["time"], data["i(vctrl)"]
    up_window = (time > ref[1] + 5e-9) & (time < ref[1] + 14e-9)
    down_window = (time > ref[2] - 12e-9) & (time < ref[2] - 5e-9)
    iup, idn = float(np.mean(current[up_window])), float(np.mean(current[down_window]))

    sweeps = []
    for (data, ref, fdiv), first in zip(results, (3, 1)):
        skews, charges = period_charges(data["time"], data["i(vctrl)"], ref[first:], fdiv,
                                        period)
        sweeps.append((skews, charges))
    return sweeps, iup, idn


def pump_gain(folder, vdd, window=50e-12):
    """Figures of the pump deck's two passes: the charge slope within 'window' of the
    zero-charge skew over the DC current, that skew, and the charge at zero skew."""
    sweeps, iup, idn = pump_passes(folder, vdd)
    (coarse_skews, coarse_charges), (fine_skews, fine_charges) = sweeps
    if iup <= 0 or idn >= 0:
        raise MeasureError(f"DC currents of the wrong sign: up {iup}, down {idn}")
    icp = (iup - idn) / 2
    offset = zero_charge_skew(fine_skews, fine_charges)
    slope = slope_near(fine_skews, fine_charges, offset, window)
    skews = np.concatenate([coarse_skews, fine_skews])
    charges = np.concatenate([coarse_charges, fine_charges])
    order = np.argsort(skews)
    if not skews.min() <= 0 <= skews.max():
        raise MeasureError("zero skew lies outside the swept skews")
    return {
        "gain_ratio": slope / icp,
        "slope_ua": slope * 1e6,
        "icp_ua": icp * 1e6,
        "iup_ua": iup * 1e6,
        "idn_ua": -idn * 1e6,
        "offset_ps": offset * 1e12,
        "zero_skew_fc": float(np.interp(0.0, skews[order], charges[order])) * 1e15,
        "coarse_offset_ps": zero_charge_skew(coarse_skews, coarse_charges) * 1e12,
    }




# start-up and VCO noise

BOLTZMANN = 1.380649e-23


def moving_average(time, values, span):
    """Trailing mean over 'span' seconds, for records with ripple at the VCO frequency."""
    step = max(1, int(round(span / np.median(np.diff(time)))))
    total = np.concatenate([[0.0], np.cumsum(values)])
    index = np.arange(values.size)
    first = np.maximum(index - step + 1, 0)
    return (total[index + 1] - total[first]) / (index + 1 - first)


def last_entry(time, outside, what):
    """Time of the first sample after the last one outside the band, None if none is outside."""
    if outside.size and outside[-1] + 1 >= time.size:
        raise MeasureError(f"{what} has not settled at the end of the record")
    return time[outside[-1] + 1] if outside.size else None


def ready_time(time, tank, vctrl, current, enable):
    """Times after enable at which the supply current, the tank amplitude and Vctrl reach
    their final values, and the latest of them, in us."""
    after = time >= enable
    final_window = time >= time[-1] - 100e-9

    # Vctrl carries a ripple at twice the VCO frequency from the varactor wells
    vctrl = moving_average(time, vctrl, 2e-9)
    hold = float(np.mean(vctrl[final_window]))
    settled_v = np.nonzero(after & (np.abs(vctrl - hold) > 5e-3))[0]
    t_vctrl = last_entry(time, settled_v, "Vctrl")
    t_vctrl = enable if t_vctrl is None else t_vctrl

    peaks = crossings(time, np.gradient(tank, time), 0.0, "fall")
    if peaks.size < 20:
        raise MeasureError("the VCO did not start")
    amplitude = np.interp(peaks, time, tank)
    final_amp = float(np.mean(amplitude[peaks >= time[-1] - 100e-9]))
    low = np.nonzero(np.abs(amplitude - final_amp) > 0.05 * final_amp)[0]
    t_amp = last_entry(peaks, low, "the VCO amplitude")
    t_amp = peaks[0] if t_amp is None else t_amp

    current = np.abs(current)
    final_i = float(np.mean(current[final_window]))
    smooth = moving_average(time, current, 1e-9)
    off = np.nonzero(after & (np.abs(smooth - final_i) > 0.05 * final_i))[0]
    t_current = last_entry(time, off, "the supply current")
    t_current = enable if t_current is None else t_current
    return {
        "vctrl_us": (t_vctrl - enable) * 1e6,
        "amplitude_us": (t_amp - enable) * 1e6,
        "current_us": (t_current - enable) * 1e6,
        "ready_us": (max(t_vctrl, t_amp, t_current) - enable) * 1e6,
        "hold_v": hold,
        "amplitude_v": final_amp / 2,
        "current_ma": final_i * 1e3,
    }


def startup_figures(folder, enable):
    """Figures of the start-up deck's record, startup.dat."""
    path = Path(folder) / "startup.dat"
    if not path.exists():
        raise MeasureError(f"{path}: missing")
    data = read_wrdata(path, ["time", "v(tank_p)", "v(tank_n)", "v(vctrl)", "i(vsup)"])
    if not all(np.isfinite(column).all() for column in data.values()):
        raise MeasureError(f"{path}: a value is not finite")
    return ready_time(data["time"], data["v(tank_p)"] - data["v(tank_n)"], data["v(vctrl)"],
                      data["i(vsup)"], enable)


def read_log_figures(path, names):
    """The named 'name = number' figures of an ngspice log, each of which must be there."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: missing")
    figures = read_figures(path.read_text())
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{path}: no figure {missing}")
    values = {name: figures[name] for name in names}
    if not all(map(math.isfinite, values.values())):
        raise MeasureError(f"{path}: a figure is not finite: {values}")
    return values


def tank_resonance(freq, impedance):
    """Peak frequency, peak impedance and loaded Q between the half-power points of a tank's
    impedance sweep. Each half-power point is interpolated at its last crossing towards the peak."""
    freq = np.asarray(freq, dtype=float)
    impedance = np.asarray(impedance, dtype=float)
    if freq.size != impedance.size or freq.size < 3:
        raise MeasureError("a tank sweep needs two equal arrays of at least three points")
    if not np.isfinite(impedance).all() or np.any(np.diff(freq) <= 0):
        raise MeasureError("the tank sweep is not finite and in rising frequency")
    peak = int(np.argmax(impedance))
    if peak == 0 or peak == impedance.size - 1:
        raise MeasureError("the tank's peak lies at the edge of the sweep")
    half = impedance[peak] / math.sqrt(2)
    below = np.nonzero(impedance[:peak] < half)[0]
    above = np.nonzero(impedance[peak + 1:] < half)[0]
    if below.size == 0 or above.size == 0:
        raise MeasureError("the sweep does not reach both half-power points")
    low, high = below[-1], peak + 1 + above[0]
    f_low = np.interp(half, impedance[low:low + 2], freq[low:low + 2])
    f_high = np.interp(half, impedance[high - 1:high + 1][::-1], freq[high - 1:high + 1][::-1])
    return float(freq[peak]), float(impedance[peak]), float(freq[peak] / (f_high - f_low))


def thermal_noise_current(resistance, kelvin):
    """Noise current density of a resistor, A/sqrt(Hz)."""
    if not resistance > 0 or not kelvin > 0:
        raise MeasureError(f"no thermal noise for {resistance} ohm at {kelvin} K")
    return math.sqrt(4 * BOLTZMANN * kelvin / resistance)


def leeson_dbc(offset, carrier, q_loaded, amplitude, r_parallel, noise_factor, kelvin):
    """Leeson's phase noise in dBc/Hz at an offset, for a differential peak amplitude across
    a tank of parallel loss r_parallel and loaded Q, with no flicker corner."""
    values = (offset, carrier, q_loaded, amplitude, r_parallel, noise_factor, kelvin)
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise MeasureError(f"no Leeson estimate from {values}")
    signal = amplitude ** 2 / (2 * r_parallel)
    spread = 1 + (carrier / (2 * q_loaded * offset)) ** 2
    return 10 * math.log10(2 * noise_factor * BOLTZMANN * kelvin / signal * spread)


def vco_noise_figures(folder, kelvin, offset=1e6):
    """Tank loss and Q, the tank's noise by hand, and the Leeson estimate at 'offset', from the
    VCO noise deck's log and tank sweep."""
    folder = Path(folder)
    deck = read_log_figures(folder / "run.log",
                            ["f0_ghz", "diff_amplitude_v", "tank_noise_pa", "noise_factor"])
    path = folder / "vco_noise_tank.dat"
    if not path.exists():
        raise MeasureError(f"{path}: missing")
    sweep = read_wrdata(path, ["frequency", "zd"])
    _, r_parallel, q_loaded = tank_resonance(sweep["frequency"], sweep["zd"])
    return {
        "tank_rp_ohm": r_parallel,
        "tank_q": q_loaded,
        "tank_noise_hand_pa": thermal_noise_current(r_parallel, kelvin) * 1e12,
        "phase_noise_dbc": leeson_dbc(offset, deck["f0_ghz"] * 1e9, q_loaded,
                                      deck["diff_amplitude_v"], r_parallel,
                                      deck["noise_factor"], kelvin),
    }


def block_charge(data, vdd, periods, period):
    """Skew at the phase detector and charge a period from a block run of i(vctrl), v(ref) and
    v(fdiv), leaving out the first period, which holds the bias's start."""
    ref_edges = crossings(data["time"], data["v(ref)"], vdd / 2, "rise")
    fdiv_edges = crossings(data["time"], data["v(fdiv)"], vdd / 2, "rise")
    if ref_edges.size < periods or fdiv_edges.size < periods:
        raise MeasureError("too few ref or fdiv edges")
    start, end = 1.5 * period, (periods + 0.5) * period
    keep = (data["time"] >= start) & (data["time"] <= end)
    charge = np.trapezoid(data["i(vctrl)"][keep], data["time"][keep]) / (periods - 1)
    skew = np.mean(fdiv_edges[1:periods] - ref_edges[1:periods])
    if not np.isfinite([skew, charge]).all():
        raise MeasureError("no charge or skew in the record")
    return float(skew), float(charge)


def read_band_points(path):
    """Frequency in MHz by (code, Vctrl) from the bands deck's record, bands_points.txt."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["code", "vctrl", "freq_mhz"]:
        raise MeasureError(f"{path}: no 'code vctrl freq_mhz' header")
    points = {}
    for line in lines[1:]:
        fields = line.split()
        try:
            if len(fields) != 3:
                raise ValueError("three fields expected")
            code, vctrl, freq = int(fields[0]), float(fields[1]), float(fields[2])
        except ValueError:
            raise MeasureError(f"{path}: unreadable point '{line}'") from None
        if not math.isfinite(vctrl) or not (math.isfinite(freq) and freq > 0):
            raise MeasureError(f"{path}: no frequency in '{line}'")
        key = (code, round(vctrl, 4))
        if key in points:
            raise MeasureError(f"{path}: point {key} appears twice")
        points[key] = freq
    return points


def band_table(points, codes, voltages):
    """Frequencies as an array of codes by voltages, each of which must be in the record."""
    table = np.empty((len(codes), len(voltages)))
    missing = []
    for row, code in enumerate(codes):
        for column, vctrl in enumerate(voltages):
            key = (code, round(vctrl, 4))
            if key in points:
                table[row, column] = points[key]
            else:
                missing.append(key)
    if missing:
        raise MeasureError(f"missing band points {missing}")
    extra = sorted(set(points) - {(code, round(v, 4)) for code in codes for v in voltages})
    if extra:
        raise MeasureError(f"band points outside the sweep {extra}")
    return table


def band_steps(f_mid):
    """Step of code k, f(k-1) - f(k) at one Vctrl, for k from 1."""
    f_mid = np.asarray(f_mid, dtype=float)
    return f_mid[:-1] - f_mid[1:]


def band_kvco_range(f_low, f_mid, f_high, v_low, v_mid, v_high):
    """Smallest and largest Kvco over both segments of every code, MHz/V."""
    lower = (np.asarray(f_mid) - np.asarray(f_low)) / (v_mid - v_low)
    upper = (np.asarray(f_high) - np.asarray(f_mid)) / (v_high - v_mid)
    both = np.concatenate([lower, upper])
    return float(both.min()), float(both.max())


def band_overlap_percent(f_low, f_mid, f_high):
    """Worst overlap of adjacent codes over the Vctrl range, share of their step at mid."""
    shares = [100.0 * (f_high[code + 1] - f_low[code]) / (f_mid[code] - f_mid[code + 1])
              for code in range(len(f_mid) - 1)]
    return float(min(shares))


def band_channel_margin(f_low, f_high, channel):
    """Room for a channel inside its best code, to the nearer end of the Vctrl range."""
    return float(max(min(f_high[code] - channel, channel - f_low[code])
                     for code in range(len(f_low))))


def band_picked_code(f_vmid, target):
    """The highest code whose frequency at Vmid reaches the target, else 0."""
    above = [code for code in range(len(f_vmid)) if f_vmid[code] >= target]
    return max(above) if above else 0


def band_lock_voltage(voltages, frequencies, target):
    """Vctrl at a frequency, linear between sweep points and extended from the end segments
    outside them."""
    v = np.asarray(voltages, dtype=float)
    f = np.asarray(frequencies, dtype=float)
    segment = int(np.clip(np.searchsorted(f, target) - 1, 0, len(f) - 2))
    return float(secant(v[segment], f[segment], v[segment + 1], f[segment + 1], target))


def band_figures(points, vmid, channels=(2418, 2444, 2470), low=0.5, mid=0.8, high=1.1,
                 count_mhz=13, codes=16):
    """Figures of the band sweep: frequency at Vmid, steps, Kvco, overlap, coverage, and the
    codes and lock voltages that a count off by one can leave."""
    voltages = sorted({low, mid, high, round(vmid, 4)})
    table = band_table(points, range(codes), voltages)
    f_low, f_mid, f_high, f_vmid = (table[:, voltages.index(v)]
                                    for v in (low, mid, high, round(vmid, 4)))

    figures = {}
    for code in range(codes):
        figures[f"f_code{code}_vmid_mhz"] = float(f_vmid[code])
    for code, step in enumerate(band_steps(f_mid), start=1):
        figures[f"s_code{code}_mhz"] = float(step)
    figures["kvco_min_mhz_v"], figures["kvco_max_mhz_v"] = band_kvco_range(
        f_low, f_mid, f_high, low, mid, high)
    figures["overlap_pct"] = band_overlap_percent(f_low, f_mid, f_high)
    figures["channel_margin_mhz"] = min(band_channel_margin(f_low, f_high, channel)
                                        for channel in channels)

    # The search picks the highest code whose count reaches the channel. With a count off
    # by one it can end anywhere between the codes picked for channel +- count_mhz.
    for channel in channels:
        first = band_picked_code(f_vmid, channel + count_mhz)
        last = band_picked_code(f_vmid, channel - count_mhz)
        locks = [band_lock_voltage(voltages, table[code], channel)
                 for code in range(first, last + 1)]
        figures[f"code_{channel}"] = band_picked_code(f_vmid, channel)
        figures[f"vlock_min_{channel}_v"] = min(locks)
        figures[f"vlock_max_{channel}_v"] = max(locks)
    return figures


def divide_ratios(edges, fin, switch, settle_edges=3):
    """Input cycles per output cycle before and after mc rises at 'switch', leaving out the first
    settle_edges divide-by-8 cycles and the two cycles after the switch. Returns the two ratios
    and the output edges of the divide-by-8 stretch."""
    edges = np.asarray(edges, dtype=float)
    before = edges[(edges > 8 * settle_edges / fin) & (edges < switch)]
    after = edges[edges > switch + 2 * 9 / fin]
    if before.size < 2 or after.size < 2:
        raise MeasureError(f"{before.size} output edges before mc and {after.size} after it, "
                           "at least two of each are needed")
    ratio8 = (before[-1] - before[0]) * fin / (before.size - 1)
    ratio9 = (after[-1] - after[0]) * fin / (after.size - 1)
    return float(ratio8), float(ratio9), before


def slowest_transition(time, value, vdd, rising):
    """Slowest of the last three 10 to 90 percent edges (90 to 10 percent when falling)."""
    low, high = 0.1 * vdd, 0.9 * vdd
    edge = "rise" if rising else "fall"
    starts = crossings(time, value, low if rising else high, edge)
    stops = crossings(time, value, high if rising else low, edge)
    if starts.size < 4:
        raise MeasureError(f"{starts.size} {edge} edges, the last three of four are measured")
    widths = []
    for begin in starts[-4:-1]:
        later = stops[stops > begin]
        if later.size == 0:
            raise MeasureError(f"a {edge} edge at {begin:.4g} s never completes")
        widths.append(later[0] - begin)
    return float(max(widths))


def duty_cycle(time, clock, vdd, cycle_edges):
    """Mean fraction of each cycle between rising cycle_edges that clock spends above vdd/2."""
    falls = crossings(time, clock, vdd / 2, "fall")
    fractions = []
    for start, stop in zip(cycle_edges[:-1], cycle_edges[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size == 0:
            raise MeasureError(f"no falling edge in the cycle from {start:.4g} s")
        fractions.append((inside[0] - start) / (stop - start))
    if not fractions:
        raise MeasureError("a duty cycle needs two rising edges")
    return float(np.mean(fractions))


def mean_supply_current(time, current, start, stop):
    """Current drawn from a source between two times, positive out of its plus terminal."""
    time = np.asarray(time, dtype=float)
    span = (time >= start) & (time <= stop)
    if not stop > start or np.count_nonzero(span) < 2:
        raise MeasureError(f"no record between {start:.4g} and {stop:.4g} s")
    return float(-np.trapezoid(np.asarray(current)[span], time[span]) / (stop - start))


def clock_to_output(time, clock, held, output_edges):
    """Mean delay to each output edge from the last rising crossing of the differential clock
    before the falling crossing of the differential held state that led to it."""
    inputs = crossings(time, clock, 0.0, "rise")
    held_falls = crossings(time, held, 0.0, "fall")
    delays = []
    for edge in output_edges:
        fall = held_falls[held_falls < edge]
        if fall.size == 0:
            raise MeasureError(f"no held state fell before the output edge at {edge:.4g} s")
        clocked = inputs[inputs < fall[-1]]
        if clocked.size == 0:
            raise MeasureError(f"no clock edge before the held state fell at {fall[-1]:.4g} s")
        delays.append(edge - clocked[-1])
    if not delays:
        raise MeasureError("no output edge to time")
    return float(np.mean(delays))


def input_capacitance(time, voltage, current, fin, start, stop, points=4096):
    """Capacitance at a pin from the fundamentals of its voltage and of the current into it,
    over the whole input cycles from start to at most stop."""
    whole = int((stop - start) * fin) / fin
    if whole <= 0 or start < time[0] or start + whole > time[-1]:
        raise MeasureError(f"no whole input cycle between {start:.4g} and {stop:.4g} s")
    grid = np.linspace(start, start + whole, points, endpoint=False)
    tone = np.exp(-2j * np.pi * fin * grid)
    pin = np.sum(np.interp(grid, time, voltage) * tone)
    into = np.sum(np.interp(grid, time, current) * tone)
    if abs(pin) == 0:
        raise MeasureError("no tone at the pin")
    return float((into / pin).imag / (2 * np.pi * fin))


def window_outcome(edges, mc_time, reference, fin):
    """What an mc change did to the three output cycles from the output edge nearest to
    'reference': 'intended' (8 then 9), 'early' (9 at once), 'late' (8, 8, 9) or 'broken'.
    Returns mc's delay after that edge, the outcome and the three cycles in input cycles."""
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        return math.nan, "broken", np.array([])
    near = int(np.argmin(abs(edges - reference)))
    measured = np.diff(edges[near:near + 4]) * fin
    counts = np.rint(measured)
    actual = float(mc_time - edges[near])
    if measured.size < 3 or np.any(abs(measured - counts) > 0.1):
        return actual, "broken", measured
    if list(counts[:2]) == [8, 9]:
        return actual, "intended", measured
    if counts[0] == 9:
        return actual, "early", measured
    if list(counts) == [8, 8, 9]:
        return actual, "late", measured
    return actual, "broken", measured


def read_prescaler_runs(path):
    """The prescaler deck's own record: each ratio run's mc switch time and analysis time, and
    each window trial's mc source time and the deck's verdict, in the order of the runs."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: missing")
    ratios, trials = {}, []
    last = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        try:
            if words[:1] == ["ratio"] and len(words) == 3:
                last = int(words[1])
                ratios[last] = {"switch": float(words[2]), "cpu": math.nan}
            elif line.startswith("Total analysis time (seconds) =") and last is not None:
                ratios[last]["cpu"] = float(line.split("=")[1])
            elif words[:1] == ["window"] and len(words) == 5 and words[4] in ("0", "1"):
                trials.append({"mhz": int(words[1]), "index": int(words[2]),
                               "start": float(words[3]), "intended": words[4] == "1"})
            elif words:
                raise ValueError("unknown line")
        except ValueError:
            raise MeasureError(f"{path}:{number}: cannot read '{line}'") from None
    return ratios, trials


def window_search(trials, steps):
    """mc's delay at the last trial that took effect as intended, from trials that each hold the
    deck's verdict ('intended') and the measured 'outcome' and 'actual'. The first trial must take
    effect as intended and be followed by 'steps' bisection steps, and every verdict must agree
    with the measurement."""
    if not trials:
        raise MeasureError("no window trial")
    if trials[0]["outcome"] != "intended":
        raise MeasureError(f"the first mc change ({trials[0]['actual'] * 1e9:.3f} ns after "
                           f"divclk) does not take effect as intended: {trials[0]['outcome']}")
    for trial in trials:
        if trial["intended"] != (trial["outcome"] == "intended"):
            raise MeasureError(f"trial {trial['index']}: the deck's verdict differs from the "
                               f"measured outcome, {trial['outcome']}")
    if [trial["index"] for trial in trials] != list(range(steps + 1)):
        raise MeasureError(f"trials {[trial['index'] for trial in trials]}, not 0 to {steps}")
    return [trial["actual"] for trial in trials if trial["outcome"] == "intended"][-1]


def prescaler_waveform(folder, mhz, vdd):
    """A ratio run's waveforms and divclk's rising edges."""
    columns = ["time", "v(clk_p)", "v(clk_n)", "v(mc)", "v(divclk)", "v(xdut.qb_p)",
               "v(xdut.qb_n)", "i(vsup)", "i(vsp)"]
    path = Path(folder) / f"prescaler_ratio_{mhz}.dat"
    if not path.exists():
        raise MeasureError(f"{path}: missing")
    wave = read_wrdata(path, columns)
    if not all(np.isfinite(column).all() for column in wave.values()):
        raise MeasureError(f"{path}: a value is not finite")
    return wave, crossings(wave["time"], wave["v(divclk)"], vdd / 2, "rise")


def prescaler_figures(folder, vdd, steps, settle_edges=3, test_edge=3,
                      ratios_at=((2860, ""), (2200, "_2200")),
                      windows_at=((2520, "mc_window_ns"), (2380, "mc_earliest_ns"))):
    """Figures of the prescaler deck's records: ratios at each frequency of 'ratios_at' (MHz
    and the figures' suffix), the first one's current, divclk edges, delay and input
    capacitance, and mc's window searched at each frequency of 'windows_at' (MHz and figure).
    Also returns the window trials as (frequency, mc delay, outcome, cycles)."""
    folder = Path(folder)
    ratios, trials = read_prescaler_runs(folder / "prescaler_runs.txt")
    figures, shown = {}, []
    for mhz, _ in (*ratios_at, *windows_at):
        if mhz not in ratios:
            raise MeasureError(f"no ratio run at {mhz} MHz in the record")
    for number, (mhz, suffix) in enumerate(ratios_at):
        fin = mhz * 1e6
        wave, edges = prescaler_waveform(folder, mhz, vdd)
        time = wave["time"]
        ratio8, ratio9, before = divide_ratios(edges, fin, ratios[mhz]["switch"], settle_edges)
        figures[f"ratio8{suffix}"] = ratio8
        figures[f"ratio9{suffix}"] = ratio9
        if number == 0:
            clock = wave["v(divclk)"]
            figures["current_ma"] = mean_supply_current(time, wave["i(vsup)"], before[0],
                                                        before[-1]) * 1e3
            figures["rise_ps"] = slowest_transition(time, clock, vdd, True) * 1e12
            figures["fall_ps"] = slowest_transition(time, clock, vdd, False) * 1e12
            figures["duty_pct"] = duty_cycle(time, clock, vdd, before) * 100
            figures["delay_ns"] = clock_to_output(
                time, wave["v(clk_p)"] - wave["v(clk_n)"],
                wave["v(xdut.qb_p)"] - wave["v(xdut.qb_n)"], before[1:]) * 1e9
            # with clk_n driven in antiphase, as the VCO buffer drives it
            figures["input_ff"] = input_capacitance(time, wave["v(clk_p)"], -wave["i(vsp)"],
                                                    fin, before[0], before[-1]) * 1e15
            if not math.isfinite(ratios[mhz]["cpu"]):
                raise MeasureError(f"no analysis time for the {mhz} MHz ratio run")
            figures["analysis_s"] = ratios[mhz]["cpu"]

    for mhz, window in windows_at:
        fin = mhz * 1e6
        _, edges = prescaler_waveform(folder, mhz, vdd)
        if edges.size <= test_edge:
            raise MeasureError(f"prescaler_ratio_{mhz}.dat: no divclk edge {test_edge} to time "
                               "mc from")
        searched = []
        for trial in (trial for trial in trials if trial["mhz"] == mhz):
            path = folder / f"prescaler_window_{mhz}_{trial['index']}.dat"
            if not path.exists():
                raise MeasureError(f"{path}: missing")
            record = read_wrdata(path, ["time", "v(divclk)", "v(mc)"])
            mc_rises = crossings(record["time"], record["v(mc)"], vdd / 2, "rise")
            if mc_rises.size == 0:
                raise MeasureError(f"{path}: mc never rises")
            actual, outcome, measured = window_outcome(
                crossings(record["time"], record["v(divclk)"], vdd / 2, "rise"), mc_rises[0],
                edges[test_edge], fin)
            searched.append(trial | {"actual": actual, "outcome": outcome})
            shown.append((fin, actual, outcome, measured))
        figures[window] = window_search(searched, steps) * 1e9
    return figures, shown
