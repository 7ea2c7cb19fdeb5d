import math

import pytest

import loop_run
import measure

ICP = 152e-6
LOW = -1.05e-9


def held_runs(monkeypatch, charge, base=1.3e-9):
    """Held runs whose phase moves one for one against the reference delay, inside the one
    divclk period that the release reaches, with the charge a period given as a function."""
    calls = []

    def held_loop(corner, code, channel, vlock, state, delay, name, periods=2):
        phase = base - delay
        while phase < LOW:
            phase += loop_run.TDIV
        while phase >= LOW + loop_run.TDIV:
            phase -= loop_run.TDIV
        calls.append(phase)
        return {"error": 0.0, "charge": charge(phase), "offset": phase, "phase": phase}

    monkeypatch.setattr(loop_run, "held_loop", held_loop)
    return calls


def kinked(zero=50e-12, below=180e-6, above=600e-6):
    return lambda phase: (below if phase < zero else above) * (phase - zero)


def test_steep_charge_near_lock_is_found_within_10_ps(monkeypatch):
    calls = held_runs(monkeypatch, kinked())
    held = loop_run.locked_offset(None, 7, 2444e6, 0.9, {}, ICP)
    assert held["aim"] == pytest.approx(50e-12, abs=10e-12)
    assert len(calls) <= 4
    # the runs after the first stay within reach of the release
    assert all(abs(phase) <= 0.31e-9 for phase in calls[1:])


def test_linear_pump_at_icp_stops_after_two_runs(monkeypatch):
    calls = held_runs(monkeypatch, lambda phase: ICP * (phase + 100e-12))
    held = loop_run.locked_offset(None, 7, 2444e6, 0.9, {}, ICP)
    assert held["aim"] == pytest.approx(-100e-12, abs=1e-12)
    assert held["zero_charge"] == pytest.approx(ICP * 100e-12, rel=1e-6)
    assert len(calls) == 2


def test_unequal_slopes_in_both_orders(monkeypatch):
    for below, above in ((180e-6, 600e-6), (600e-6, 180e-6)):
        held_runs(monkeypatch, kinked(-80e-12, below, above), base=-0.5e-9)
        held = loop_run.locked_offset(None, 7, 2444e6, 0.9, {}, ICP)
        assert held["aim"] == pytest.approx(-80e-12, abs=10e-12)


def test_pump_of_the_wrong_sign_leaves_the_charge_unresolved(monkeypatch):
    calls = held_runs(monkeypatch, lambda phase: -ICP * phase)
    held = loop_run.locked_offset(None, 7, 2444e6, 0.9, {}, ICP)
    assert abs(held["charge"]) > 10e-15
    assert len(calls) == 4


def test_record_without_charge_fails(monkeypatch):
    held_runs(monkeypatch, lambda phase: math.nan)
    with pytest.raises(measure.MeasureError):
        loop_run.locked_offset(None, 7, 2444e6, 0.9, {}, ICP)
