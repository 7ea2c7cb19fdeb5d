import json
import math
from pathlib import Path

import numpy as np
import pytest

import measure

CASES = Path(__file__).parent / "cases"


def sine(freq, stop, step=2e-12, phase=0.3):
    time = np.arange(0, stop, step)
    return time, np.sin(2 * math.pi * freq * time + phase)


def test_frequency_of_a_sine():
    time, value = sine(2.444e9, 40e-9)
    cycles = measure.crossings(time, value)
    freq = measure.mean_frequency(cycles, 5e-9, 35e-9)
    assert freq == pytest.approx(2.444e9, rel=1e-6)


def test_rising_and_falling_edges_differ():
    time = np.arange(0, 100e-9, 10e-12)
    square = ((time % 40e-9) < 10e-9).astype(float)
    rises = measure.crossings(time, square, 0.5, "rise")
    falls = measure.crossings(time, square, 0.5, "fall")
    assert rises[0] == pytest.approx(40e-9, abs=20e-12)
    assert falls[0] == pytest.approx(10e-9, abs=20e-12)
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, square, 0.5, "both")


def test_period_frequency_follows_a_step():
    time = np.arange(0, 400e-9, 2e-12)
    freq = np.where(time < 200e-9, 2.40e9, 2.45e9)
    phase = 2 * math.pi * np.cumsum(freq) * 2e-12
    cycles = measure.crossings(time, np.sin(phase))
    edges = np.arange(1, 10) * (1 / 26e6)
    mids, freqs = measure.period_frequency(cycles, edges)
    assert freqs[0] == pytest.approx(2.40e9, rel=1e-4)
    assert freqs[-1] == pytest.approx(2.45e9, rel=1e-4)
    assert mids[0] == pytest.approx(1.5 / 26e6)


@pytest.mark.parametrize("amplitude", [10e6, -10e6])
def test_settling_of_an_exponential(amplitude):
    tau = 0.2e-6
    times = np.arange(0.5, 80) / 26e6
    freqs = 2.444e9 + amplitude * np.exp(-times / tau)
    expected = tau * math.log(abs(amplitude) / 100e3)
    settled = measure.settling_time(times, freqs, 2.444e9, 100e3, 2e-6)
    assert settled == pytest.approx(expected, rel=0.02)


def test_settling_fails_when_not_settled_or_short():
    times = np.arange(0.5, 80) / 26e6
    with pytest.raises(measure.MeasureError):
        measure.settling_time(times, 2.444e9 + 1e6 + 0 * times, 2.444e9, 100e3, 2e-6)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(times[:30], 2.444e9 + 0 * times[:30], 2.444e9, 100e3, 2e-6)


def test_settling_takes_the_last_excursion():
    times = np.arange(0.5, 80) / 26e6
    freqs = np.full(times.size, 2.444e9)
    freqs[20] += 300e3
    settled = measure.settling_time(times, freqs, 2.444e9, 100e3, 2e-6)
    assert times[20] < settled < times[21]


@pytest.mark.parametrize("case", sorted(CASES.glob("start_*.json")), ids=lambda p: p.stem)
def test_start_check(case):
    data = json.loads(case.read_text())
    problems = measure.check_start(data["vctrl"], data["vz"], data["vlock"], data["side"])
    assert (not problems) == data["passes"], problems


def test_start_check_over_the_offset():
    # 60.05 mV above the locked value on both nodes, as the oscillator's own Vlock can leave it
    assert measure.check_start(0.9, 0.9, 0.83995, 1)
    assert not measure.check_start(0.9, 0.9, 0.83995, 1, over=0.003)
    assert len(measure.check_start(0.9, 0.8984, 0.8415, 1, over=0.003)) == 1
    assert len(measure.check_start(0.8984, 0.8984, 0.8415, 1, over=0.003)) == 2
    assert not measure.check_start(0.7815, 0.7815, 0.8415, -1, over=0.003)
    assert len(measure.check_start(0.7815, 0.7815, 0.8415, 1, over=0.003)) == 2
    with pytest.raises(measure.MeasureError):
        measure.check_start(0.9, 0.9, 0.84, 0)


def test_settled_or_end():
    tau = 0.2e-6
    times = np.arange(0.5, 80) / 26e6
    freqs = 2.444e9 + 10e6 * np.exp(-times / tau)
    settled = measure.settled_or_end(times, freqs, 2.444e9, 100e3, 2e-6)
    assert settled == pytest.approx(tau * math.log(100), rel=0.02)
    # a slow tail still 0.6 MHz off at the end reads None, not a time
    slow = 2.444e9 - 5e6 * np.exp(-times / 1e-6)
    assert measure.settled_or_end(times, slow, 2.444e9, 100e3, 2e-6) is None
    with pytest.raises(measure.MeasureError):
        measure.settled_or_end(times[:30], freqs[:30], 2.444e9, 100e3, 2e-6)
    garbled = freqs.copy()
    garbled[40] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.settled_or_end(times, garbled, 2.444e9, 100e3, 2e-6)


def test_locked_voltage():
    # 0.85 MHz below the channel at 0.8 V with 185 MHz/V: the lock lies 4.59 mV higher
    below = measure.locked_voltage(0.8, 2.444e9 - 0.85e6, 2.444e9, 185e6)
    assert below == pytest.approx(0.8 + 0.85e6 / 185e6, abs=1e-9)
    above = measure.locked_voltage(0.8, 2.444e9 + 0.85e6, 2.444e9, 185e6)
    assert above == pytest.approx(0.8 - 0.85e6 / 185e6, abs=1e-9)
    # on the channel, Vctrl is the locked voltage
    assert measure.locked_voltage(0.8, 2.444e9, 2.444e9, 185e6) == 0.8
    for garbled in [(float("nan"), 2.444e9, 2.444e9, 185e6), (0.8, None, 2.444e9, 185e6),
                    (0.8, 2.444e9, 2.444e9, 0.0), (0.8, 2.444e9, 2.444e9, -185e6)]:
        with pytest.raises(measure.MeasureError):
            measure.locked_voltage(*garbled)


def test_tail_error():
    times = np.arange(0.5, 80) / 26e6
    freqs = np.where(times < 1.5e-6, 2.45e9, 2.444e9 - 40e3)
    assert measure.tail_error(times, freqs, 2.444e9, 1.5e-6, 2e-6) == pytest.approx(40e3)
    with pytest.raises(measure.MeasureError):
        measure.tail_error(times, freqs, 2.444e9, 3.5e-6, 4e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_case(order):
    cases = [{"side": 1, "phase": 1e-9, "settle": 2.9e-6, "error": 400e3},
             {"side": -1, "phase": -1e-9, "settle": 1.1e-6, "error": 5e3},
             {"side": 1, "phase": 0.0, "settle": 2.9e-6, "error": 600e3}][::order]
    worst = measure.slowest(cases)
    assert worst["phase"] == 0.0 and worst["error"] == 600e3
    with pytest.raises(measure.MeasureError):
        measure.slowest([])
    with pytest.raises(measure.MeasureError):
        measure.slowest(cases + [{"side": 1, "phase": 0.0, "settle": float("nan"), "error": 1.0}])
    with pytest.raises(measure.MeasureError):
        measure.slowest(cases + [{"side": 1, "phase": 0.0, "error": 1.0}])


def test_secant_and_power():
    assert measure.secant(0.8, 2.430e9, 0.9, 2.448e9, 2.444e9) == pytest.approx(0.8778, abs=1e-4)
    with pytest.raises(measure.MeasureError):
        measure.secant(0.8, 2.43e9, 0.9, 2.43e9, 2.444e9)
    time = np.linspace(0, 1e-6, 101)
    assert measure.power(time, -5e-3 + 0 * time, 1.8, 0, 1e-6) == pytest.approx(9e-3)


def test_phase_margin_of_a_type_two_loop():
    # K (1 + s/wz) / (s^2 (1 + s/wp)) crossing at the geometric mean of wz and wp
    wz, wp = 2 * math.pi * 0.25e6, 2 * math.pi * 4e6
    wc = math.sqrt(wz * wp)
    gain = wc ** 2 * math.sqrt(1 + wc ** 2 / wp ** 2) / math.sqrt(1 + wc ** 2 / wz ** 2)
    freq = np.logspace(4, 8, 2001)
    s = 2j * math.pi * freq
    loop = gain * (1 + s / wz) / (s ** 2 * (1 + s / wp))
    margin, crossing = measure.phase_margin(freq, loop)
    expected = math.degrees(math.atan(wc / wz) - math.atan(wc / wp))
    assert margin == pytest.approx(expected, abs=0.1)
    assert crossing == pytest.approx(wc / (2 * math.pi), rel=1e-3)


def test_wrdata_reading(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text("time v(a)\n0 1\n1e-9 2\n")
    assert list(measure.read_wrdata(good, ["v(a)"])["v(a)"]) == [1, 2]
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(good, ["v(b)"])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(a)\n0 1\n1e-9 x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(garbled, ["v(a)"])
    empty = tmp_path / "empty.dat"
    empty.write_text("")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(empty, ["v(a)"])
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(tmp_path / "missing.dat", ["v(a)"])


def test_figures_from_a_log():
    text = "junk\nf_ghz = 2.444\nnote: x\nerror_khz=-3.5e1\n"
    assert measure.read_figures(text) == {"f_ghz": 2.444, "error_khz": -35.0}


def test_loop_worst_margin_in_both_orders():
    import loop

    freq = np.logspace(4, 9, 801)
    s = 2j * np.pi * freq
    rz, cz, cp = 23e3, 40e-12, 1.3e-12
    impedance = (1 + s * rz * cz) / (s * (cz + cp) * (1 + s * rz * cz * cp / (cz + cp)))
    icp = {0.5: 150e-6, 0.8: 150e-6, 1.1: 150e-6}
    low_gain = {(3, 0.8): 90e6, (7, 0.5): 180e6}
    high_gain = {(7, 0.5): 180e6, (3, 0.8): 900e6}
    for kvco in (low_gain, high_gain, dict(reversed(list(low_gain.items())))):
        result = loop.margins(freq, impedance, kvco, icp)
        key, (margin, _) = loop.worst(result)
        assert margin == min(value[0] for value in result.values())
    assert loop.worst(loop.margins(freq, impedance, low_gain, icp))[0] == (3, 0.8)
    assert loop.worst(loop.margins(freq, impedance, high_gain, icp))[0] == (3, 0.8)


def test_loop_margin_near_the_design_point():
    import loop

    freq = np.logspace(4, 9, 2001)
    s = 2j * np.pi * freq
    rz, cz, cp = 23e3, 40e-12, 1.3e-12
    impedance = (1 + s * rz * cz) / (s * (cz + cp) * (1 + s * rz * cz * cp / (cz + cp)))
    result = loop.margins(freq, impedance, {(0, 0.8): 180e6}, {0.8: 150e-6})
    margin, crossing = result[(0, 0.8)]
    # 70 degrees of filter phase less about 7 degrees of sampling delay at 1 MHz
    assert crossing == pytest.approx(1e6, rel=0.15)
    assert margin == pytest.approx(63, abs=2.5)


@pytest.mark.parametrize("case", sorted(CASES.glob("held_*.json")), ids=lambda p: p.stem)
def test_held_drift_check(case):
    data = json.loads(case.read_text())
    freqs = np.array(data["freqs_mhz"]) * 1e6
    if data["passes"]:
        assert measure.settled_from(freqs, 20e3) == data["settled_from"]
    else:
        with pytest.raises(measure.MeasureError):
            measure.settled_from(freqs, 20e3)


def test_held_drift_in_both_directions_and_short_records():
    rising = 2.444e9 + np.array([-3e6, -1e6, -30e3, -5e3, 0, 2e3])
    assert measure.settled_from(rising, 20e3) == 3
    assert measure.settled_from(2 * rising[-1] - rising, 20e3) == 3
    # a 10 kHz step a period passes a 20 kHz limit and fails a 5 kHz one
    ramp = 2.444e9 + 10e3 * np.arange(6)
    assert measure.settled_from(ramp, 20e3) == 0
    with pytest.raises(measure.MeasureError):
        measure.settled_from(ramp, 5e3)
    with pytest.raises(measure.MeasureError):
        measure.settled_from(rising[:2], 20e3)
