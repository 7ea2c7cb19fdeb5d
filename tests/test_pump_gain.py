import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import measure

BENCHES = Path(__file__).resolve().parent.parent / "benches"
PERIOD = 1 / 26e6
VDD = 1.8


def pulses(skews, icp=150e-6, offset=20e-15, step=1e-12, first=1):
    """Net pump current of a detector that pumps up from ref to a later fdiv and down from an
    earlier fdiv to ref, plus a fixed charge each period, at ref edges PERIOD, 2 PERIOD, ..."""
    stop = (len(skews) + first + 0.6) * PERIOD
    time = np.arange(0, stop, step)
    current = np.zeros_like(time)
    ref = (np.arange(len(skews)) + first) * PERIOD
    for edge, skew in zip(ref, skews):
        if skew > 0:
            current[(time >= edge) & (time < edge + skew)] += icp
        else:
            current[(time >= edge + skew) & (time < edge)] -= icp
        spike = (time >= edge + 3e-9) & (time < edge + 4e-9)
        current[spike] += offset / 1e-9
    return time, current, ref, ref + np.array(skews)


def test_charge_a_period_of_known_pulses():
    skews = [-300e-12, 0.0, 200e-12]
    time, current, ref, fdiv = pulses(skews, offset=0.0)
    found, charges = measure.period_charges(time, current, ref, fdiv, PERIOD)
    assert found == pytest.approx(skews, abs=1e-15)
    assert charges == pytest.approx([-45e-15, 0.0, 30e-15], abs=0.3e-15)


def test_edges_without_fdiv_are_left_out():
    time, current, ref, fdiv = pulses([100e-12, 100e-12, 100e-12])
    found, _ = measure.period_charges(time, current, ref, fdiv[:1], PERIOD)
    assert found.size == 1


def test_zero_and_slope_of_a_linear_pump():
    skews = np.arange(-75e-12, 76e-12, 25e-12) - 40e-12
    charges = 150e-6 * (skews + 40e-12)
    zero = measure.zero_charge_skew(skews, charges)
    assert zero == pytest.approx(-40e-12, abs=1e-15)
    slope = measure.slope_near(skews, charges, zero, 50e-12)
    assert slope == pytest.approx(150e-6, rel=1e-6)


def test_zero_in_either_order():
    skews = np.array([-100e-12, 0.0, 100e-12, 200e-12])
    charges = 300e-6 * (skews - 50e-12)
    forward = measure.zero_charge_skew(skews, charges)
    backward = measure.zero_charge_skew(skews[::-1], charges[::-1])
    assert forward == backward == pytest.approx(50e-12, abs=1e-15)


def test_pump_of_the_wrong_sign_has_no_zero():
    skews = np.linspace(-300e-12, 400e-12, 8)
    with pytest.raises(measure.MeasureError):
        measure.zero_charge_skew(skews, -150e-6 * skews)


def test_no_zero_inside_the_sweep():
    skews = np.linspace(-300e-12, 150e-12, 6)
    with pytest.raises(measure.MeasureError):
        measure.zero_charge_skew(skews, 150e-6 * (skews - 185e-12))


def test_window_leaving_the_sweep_fails():
    skews = np.arange(-75e-12, 76e-12, 25e-12)
    with pytest.raises(measure.MeasureError):
        measure.slope_near(skews, 150e-6 * skews, 40e-12, 50e-12)
    with pytest.raises(measure.MeasureError):
        measure.slope_near(skews[:2], 150e-6 * skews[:2], 0.0, 10e-12)


def write_pass(path, time, current, ref, fdiv):
    """A wrdata file with ref and fdiv as 1 ns wide pulses at the given edges."""
    ref_wave = np.zeros_like(time)
    fdiv_wave = np.zeros_like(time)
    for edge in ref:
        ref_wave[(time >= edge) & (time < edge + 1e-9)] = VDD
    for edge in fdiv:
        fdiv_wave[(time >= edge) & (time < edge + 1e-9)] = VDD
    with open(path, "w") as handle:
        handle.write("time i(vctrl) v(ref) v(fdiv)\n")
        np.savetxt(handle, np.column_stack([time, current, ref_wave, fdiv_wave]))


def test_gain_from_both_passes(tmp_path):
    # coarse: start, 15 ns up, 15 ns down, then -300 to +400 ps
    icp = 150e-6
    skews = list(np.arange(-300e-12, 401e-12, 100e-12))
    time, current, ref, fdiv = pulses([0.0, 15e-9, -15e-9] + skews, icp=icp, step=5e-12)
    write_pass(tmp_path / "pump_coarse.dat", time, current, ref, fdiv)

    # fine: a slope 1.2 times Icp around -133 ps
    fine_skews = [-133e-12 + k * 25e-12 for k in range(-3, 4)]
    time, current, ref, fdiv = pulses([0.0] + fine_skews, icp=1.2 * icp, offset=24e-15,
                                      step=5e-12)
    write_pass(tmp_path / "pump_fine.dat", time, current, ref, fdiv)
    figures = measure.pump_gain(tmp_path, VDD)
    assert figures["icp_ua"] == pytest.approx(150, rel=0.01)
    assert figures["gain_ratio"] == pytest.approx(1.2, rel=0.02)
    assert figures["offset_ps"] == pytest.approx(-133, abs=2)


def test_missing_pass_fails(tmp_path):
    with pytest.raises((measure.MeasureError, OSError)):
        measure.pump_gain(tmp_path, VDD)


def run_post(folder):
    return subprocess.run([sys.executable, str(BENCHES / "pump.py")], capture_output=True,
                          text=True, env={**os.environ, "SIGNOFF_DIR": str(folder),
                                          "SIGNOFF_VDD": str(VDD)})


def test_post_prints_the_gain(tmp_path):
    test_gain_from_both_passes(tmp_path)
    post = run_post(tmp_path)
    assert post.returncode == 0
    figures = dict(line.split(" = ") for line in post.stdout.splitlines())
    assert float(figures["gain_ratio"]) == pytest.approx(1.2, rel=0.02)
    assert float(figures["offset_ps"]) == pytest.approx(-133, abs=2)


def test_post_without_a_record_fails(tmp_path):
    post = run_post(tmp_path)
    assert post.returncode != 0
    assert "gain_ratio" not in post.stdout
