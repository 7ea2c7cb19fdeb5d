import math

import numpy as np
import pytest

import startup


def record(amplitude_tau, vctrl_tau, enable=20e-9, stop=800e-9):
    time = np.arange(0, stop, 5e-12)
    on = np.clip(time - enable, 0, None)
    envelope = 0.6 * (1 - np.exp(-on / amplitude_tau)) * (time >= enable)
    tank = envelope * np.sin(2 * math.pi * 2.4e9 * time)
    vctrl = 0.9 * (1 - np.exp(-on / vctrl_tau))
    current = 4e-3 * (time >= enable)
    return time, tank, vctrl, current


def test_ready_time_takes_the_slowest_part():
    time, tank, vctrl, current = record(amplitude_tau=10e-9, vctrl_tau=40e-9)
    figures = startup.ready_time(time, tank, vctrl, current, 1.8, 20e-9)
    expected = 40e-9 * math.log(0.9 / 5e-3)
    assert figures["vctrl_us"] == pytest.approx(expected * 1e6, rel=0.02)
    assert figures["ready_us"] == pytest.approx(expected * 1e6, rel=0.02)
    assert figures["amplitude_us"] == pytest.approx(10e-3 * math.log(20), rel=0.05)


def test_ready_time_in_both_orders():
    slow_amp = startup.ready_time(*record(amplitude_tau=60e-9, vctrl_tau=10e-9), 1.8, 20e-9)
    slow_vctrl = startup.ready_time(*record(amplitude_tau=10e-9, vctrl_tau=60e-9), 1.8, 20e-9)
    assert slow_amp["ready_us"] == pytest.approx(slow_amp["amplitude_us"])
    assert slow_vctrl["ready_us"] == pytest.approx(slow_vctrl["vctrl_us"])


def test_no_oscillation_fails():
    time, _, vctrl, current = record(10e-9, 10e-9)
    with pytest.raises(Exception):
        startup.ready_time(time, 0 * time, vctrl, current, 1.8, 20e-9)


def test_ripple_on_vctrl_is_averaged():
    time, tank, vctrl, current = record(amplitude_tau=10e-9, vctrl_tau=40e-9)
    rippled = vctrl + 0.02 * np.sin(2 * math.pi * 4.8e9 * time)
    figures = startup.ready_time(time, tank, rippled, current, 1.8, 20e-9)
    assert figures["vctrl_us"] == pytest.approx(40e-3 * math.log(0.9 / 5e-3), rel=0.05)


def test_unsettled_vctrl_fails():
    time, tank, vctrl, current = record(amplitude_tau=10e-9, vctrl_tau=400e-9)
    with pytest.raises(Exception):
        startup.ready_time(time, tank, vctrl + 1e-3 * time / 1e-9, current, 1.8, 20e-9)
