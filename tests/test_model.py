import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import measure

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "model"))

import model as model_bench  # noqa: E402
import parameters  # noqa: E402
import simulate  # noqa: E402

RZ, CZ, CP = 19e3, 50e-12, 1.5e-12
HOLD_RESISTANCE = 600.0


def values(**changes):
    """A complete parameter set with round numbers."""
    voltages = [0.5, 0.8, 1.1]
    result = parameters.fixed_values()
    result.update({
        "VDD": 1.8, "VCTRL": voltages,
        # band 5 follows 2.3 GHz + 200 MHz/V (v - 0.5) + 100 MHz/V^2 (v - 0.5)^2
        "FREQUENCY": [2.3e9 + 1e6 * (5 - code) * 20 + 200e6 * (v - 0.5) + 100e6 * (v - 0.5) ** 2
                      for code in range(16) for v in voltages],
        "PUMP_VCTRL": [0.2, 1.6], "IUP": [150e-6, 150e-6], "IDN": [140e-6, 140e-6],
        "CHARGE_VCTRL": 0.9, "CHARGE_SKEW": [-100e-12, 0.0, 100e-12],
        "CHARGE": [-40e-15, -10e-15, 50e-15],
        "OVERLAP": 0.4e-9, "RZ": RZ, "CZ": CZ, "CP": CP, "HOLD_VOLTAGE": 0.9,
        "HOLD_RESISTANCE": HOLD_RESISTANCE, "PRESCALER_DELAY": 0.4e-9, "STARTUP_TIME": 0.1e-6,
        "VARACTOR_SHARE": 0.0, "VARACTOR_TAU": 50e-9,
    })
    result.update(changes)
    return result


def run_case(folder, testbench, blocks, *plusargs, **changes):
    parameters.write_package(folder, values(**changes))
    executable = folder / "case.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(executable), str(folder / simulate.PACKAGE),
                    *[str(ROOT / "model" / block) for block in blocks],
                    str(CASES / testbench)], check=True)
    run = subprocess.run(["vvp", "-n", str(executable), *plusargs], capture_output=True,
                         text=True, check=True)
    return run.stdout.splitlines()


def nodes_after_packet(times, current=100e-6, start=1e-9, width=2e-9, step=1e-12):
    """Cp and Cz from zero after a current pulse, by small explicit steps of the node equations."""
    vc = vz = 0.0
    t = 0.0
    out = []
    for target in times:
        while t < target - step / 2:
            i = current if start <= t < start + width else 0.0
            flow = (vc - vz) / RZ
            vc += step * (i - flow) / CP
            vz += step * flow / CZ
            t += step
        out.append((vc, vz))
    return out


def test_filter_packet_and_hold_against_closed_form(tmp_path):
    lines = run_case(tmp_path, "model_filter_tb.sv", ["loop_filter.sv"])
    packet = [line.split() for line in lines if line.startswith("packet")]
    times = [float(fields[1]) for fields in packet]
    expected = nodes_after_packet(times)
    for fields, (vc, vz) in zip(packet, expected):
        assert float(fields[2]) == pytest.approx(vc, rel=2e-3)
        assert float(fields[3]) == pytest.approx(vz, rel=2e-3)
    # the packet's 200 fC stays on Cp and Cz
    stored = CP * float(packet[-1][2]) + CZ * float(packet[-1][3])
    assert stored == pytest.approx(200e-15, rel=1e-6)

    # both nodes charge to the tap with the Thevenin resistance on Cp and Cz together
    tau = HOLD_RESISTANCE * (CP + CZ)
    for fields in (line.split() for line in lines if line.startswith("hold")):
        elapsed = float(fields[1]) - times[-1]
        assert float(fields[3]) == pytest.approx(0.9 * (1 - math.exp(-elapsed / tau)), rel=1e-3)
        assert float(fields[2]) == pytest.approx(float(fields[3]), rel=1e-3)


@pytest.mark.parametrize("mc, modulus", [(0, 8), (1, 9)])
def test_vco_counts_cycles_and_divides(tmp_path, mc, modulus):
    lines = dict(line.split(maxsplit=1) for line in
                 run_case(tmp_path, "model_vco_tb.sv", ["vco.sv", "prescaler.sv"], f"+mc={mc}"))
    frequency = 2.3e9 + 200e6 * 0.23 + 100e6 * 0.23 ** 2
    # the Hermite curve holds a quadratic exactly
    assert float(lines["frequency"]) == pytest.approx(frequency, rel=1e-9)
    assert float(lines["kvco"]) == pytest.approx(200e6 + 2 * 100e6 * 0.23, rel=1e-9)
    cycles = int(lines["cycles"])
    assert abs(cycles - frequency * 2e-6) <= 1
    assert abs(int(lines["divided"]) - cycles / modulus) <= 1


def test_varactor_share_follows_vctrl_slowly(tmp_path):
    voltages = [0.5, 0.8, 1.1]
    linear = [2.3e9 + 200e6 * (v - 0.5) for _ in range(16) for v in voltages]
    lines = run_case(tmp_path, "model_varactor_tb.sv", ["vco.sv"], FREQUENCY=linear,
                     VARACTOR_SHARE=0.3, VARACTOR_TAU=40e-9)
    edges = np.array([float(line.split()[1]) for line in lines if line.startswith("edge")])
    # each cycle runs at the frequency of its start, Vctrl 0.8 V less 30% of the 0.2 V step
    # still held by the slow share
    starts, periods = edges[:-1], np.diff(edges)
    after = starts > 1e-6
    effective = 0.8 - 0.3 * 0.2 * np.exp(-(starts[after] - 1e-6) / 40e-9)
    expected = 1 / (2.3e9 + 200e6 * (effective - 0.5))
    assert periods[after] == pytest.approx(expected, rel=1e-4)
    assert periods[after][0] > 1 / (2.3e9 + 200e6 * 0.29)


@pytest.mark.parametrize("skew, expected", [
    # inside the table: its charge
    (0.0, -10e-15), (50e-12, 20e-15), (-100e-12, -40e-15),
    # beyond it: the table's end and the lone branch's current for the rest
    (300e-12, 50e-15 + 150e-6 * 200e-12), (-500e-12, -40e-15 - 140e-6 * 400e-12),
])
def test_pump_charge_against_skew(tmp_path, skew, expected):
    lines = run_case(tmp_path, "model_pump_tb.sv", ["pfd.sv", "pump.sv"], f"+skew={skew:g}")
    charge = float(lines[0].split()[1])
    assert charge == pytest.approx(expected, abs=0.2e-15)
    assert lines[1] == "up 0 dn 0"


def test_pump_mismatch_follows_vctrl(tmp_path):
    lines = run_case(tmp_path, "model_pump_tb.sv", ["pfd.sv", "pump.sv"], "+skew=0",
                     "+vctrl=1.6", IUP=[150e-6, 130e-6])
    # 10 uA less up current at 1.6 V than at the table's 0.9 V, for the 0.4 ns overlap
    assert float(lines[0].split()[1]) == pytest.approx(-10e-15 - 10e-6 * 0.4e-9, abs=0.2e-15)


def test_spur_of_a_known_ripple():
    time = np.arange(0, 10 / 26e6, 5e-12)
    ripple = 100e-6 * np.sin(2 * math.pi * 26e6 * time + 0.4) + 0.9 + 2e3 * time
    amplitude = measure.ripple_amplitude(time, ripple, 26e6)
    assert amplitude == pytest.approx(100e-6, rel=1e-3)
    # 200 MHz/V and 100 uV: beta 0.769e-3, sideband 20 log10(beta / 2)
    assert measure.spur_dbc(200e6, amplitude, 26e6) == pytest.approx(-68.29, abs=0.01)


def test_spur_input_must_be_usable():
    with pytest.raises(measure.MeasureError):
        measure.ripple_amplitude([0.0, 1e-9], [0.0, 1.0], 26e6)
    with pytest.raises(measure.MeasureError):
        measure.ripple_amplitude(np.arange(0, 1e-9, 1e-12), np.zeros(1000), 26e6)
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(200e6, 0.0, 26e6)


def write_record(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def locking_record(path, settle=2e-6, stop=6e-6, channel=2444e6):
    """A VCO 5 MHz high that decays with 0.4 us from the release at 3 us."""
    tau, released = 0.4e-6, 3e-6
    time = np.arange(released, stop, 1e-11)
    freq = channel + 5e6 * np.exp(-(time - released) / tau)
    cycles = measure.crossings(time, np.sin(2 * math.pi * np.cumsum(freq) * 1e-11))
    refs = np.arange(released + 1e-9, stop, 1 / 26e6)
    lines = ["en 1e-07", f"cal_done {released:.15e} 7"]
    lines += [f"vco {t:.15e}" for t in cycles] + [f"ref {t:.15e}" for t in refs]
    lines += ["kvco 1.8e8", f"end {stop:.15e} 7"]
    return write_record(path, lines), released + tau * math.log(5e6 / 100e3)


def test_search_and_lock_times_of_a_record(tmp_path):
    path, settled = locking_record(tmp_path / "lock.rec")
    record = simulate.read_record(path)
    assert simulate.search_time(record) == pytest.approx(2.9e-6)
    assert simulate.lock_time(record, 2444e6) == pytest.approx(settled - 1e-7, abs=40e-9)


@pytest.mark.parametrize("lines", [
    ["en 1e-07", "vco 1e-6"],
    ["en 1e-07", "vco 1e-6 2", "end 2e-6 7"],
    ["en 1e-07", "vco one", "end 2e-6 7"],
    ["en 1e-07", "cal_done 3e-6", "end 2e-6 7"],
])
def test_garbled_or_short_records_fail(tmp_path, lines):
    with pytest.raises(measure.MeasureError):
        simulate.read_record(write_record(tmp_path / "bad.rec", lines))


def test_missing_record_and_unlocked_run_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        simulate.read_record(tmp_path / "none.rec")
    path, _ = locking_record(tmp_path / "lock.rec")
    record = simulate.read_record(path)
    with pytest.raises(measure.MeasureError):
        simulate.lock_time(record, 2470e6)
    del record["cal_done"]
    with pytest.raises(measure.MeasureError):
        simulate.search_time(record)


def test_filter_values_from_impedance():
    freq = np.logspace(4, 8, 81)
    s = 2j * np.pi * freq
    impedance = 1 / (s * CP + 1 / (RZ + 1 / (s * CZ)))
    rz, cz, cp = parameters.filter_values(freq, impedance)
    assert rz == pytest.approx(RZ, rel=0.01)
    assert cz == pytest.approx(CZ, rel=0.01)
    assert cp == pytest.approx(CP, rel=0.01)
    with pytest.raises(measure.MeasureError):
        parameters.filter_values(freq[:5], impedance[:5])


def test_hold_values_from_an_exponential():
    time = np.arange(0, 400e-9, 0.1e-9)
    hold = np.where(time > 20e-9, 1.8, 0.0)
    tau = 30e-9
    vz = np.where(time > 20e-9, 0.9 * (1 - np.exp(-(time - 20e-9) / tau)), 0.0)
    tap, resistance = parameters.hold_values(time, vz, hold, 1.8, 50e-12)
    assert tap == pytest.approx(0.9, rel=1e-3)
    assert resistance == pytest.approx(tau / 50e-12, rel=0.01)
    with pytest.raises(measure.MeasureError):
        parameters.hold_values(time, np.zeros_like(time), hold, 1.8, 50e-12)


def pulses(time, rise, fall, vdd=1.8):
    return np.where((time >= rise) & (time < fall), vdd, 0.0)


@pytest.mark.parametrize("up_rise, dn_rise", [(10e-9, 10.2e-9), (10.2e-9, 10e-9)])
def test_overlap_from_the_later_rise_in_both_orders(up_rise, dn_rise):
    time = np.arange(0, 20e-9, 1e-12)
    up = pulses(time, up_rise, 10.6e-9)
    dn = pulses(time, dn_rise, 10.62e-9)
    assert parameters.overlap_from_record(time, up, dn, 1.8) == pytest.approx(0.4e-9, abs=2e-12)
    with pytest.raises(measure.MeasureError):
        parameters.overlap_from_record(time, up, np.zeros_like(time), 1.8)


def test_startup_time_of_a_growing_oscillation():
    time = np.arange(0, 400e-9, 10e-12)
    enable = 20e-9
    envelope = np.clip((time - enable) / 150e-9, 0, 1)
    tank = 0.5 * envelope * np.sin(2 * math.pi * 2.4e9 * time) + 1e-4 * np.sin(2 * math.pi * 2.4e9 * time)
    supply = -3e-3 * np.clip((time - enable) / 50e-9, 0, 1)
    ready = parameters.startup_time(time, tank, supply, enable)
    # the amplitude reaches 95% at 142.5 ns after enable
    assert ready == pytest.approx(142.5e-9, abs=1e-9)


def test_sweep_frequencies_per_segment():
    segments = parameters.sweep_plan(1.8)
    assert [s[:2] for s in segments[:4]] == [(0, 1.0), (0, 0.8), (0, 0.6), (1, 0.6)]
    time = np.arange(0, segments[5][3] + 1e-9, 2e-12)
    freq = np.zeros_like(time)
    for index, (_, _, start, end) in enumerate(segments[:6]):
        freq[(time >= start) & (time < end)] = 2.4e9 + 10e6 * index
    freq[time < segments[0][2]] = 2.4e9
    freq[time >= segments[5][3]] = 2.45e9
    tank = np.sin(2 * math.pi * np.cumsum(freq) * 2e-12)
    found = parameters.sweep_frequencies(time, tank, segments[:6])
    # the window's last cycle is read across the step into the next segment
    for index, (code, vctrl, _, _) in enumerate(segments[:6]):
        assert found[(code, vctrl)] == pytest.approx(2.4e9 + 10e6 * index, rel=1e-4)


def test_charge_of_a_block_record():
    period = 1 / 26e6
    time = np.arange(0, 3 * period, 1e-12)
    ref = pulses(time, 2 * period, 2.5 * period) + pulses(time, period, 1.5 * period)
    fdiv = pulses(time, 2 * period + 50e-12, 2.5 * period) + pulses(time, period + 50e-12,
                                                                      1.5 * period)
    current = pulses(time, 2 * period, 2 * period + 1e-9, 20e-6)
    data = {"time": time, "i(vctrl)": current, "v(ref)": ref, "v(fdiv)": fdiv}
    skew, charge = measure.block_charge(data, 1.8, 2, parameters.TREF)
    assert skew == pytest.approx(50e-12, abs=1e-12)
    assert charge == pytest.approx(20e-15, rel=0.01)
    with pytest.raises(measure.MeasureError):
        measure.block_charge(dict(data, **{"v(fdiv)": 0 * fdiv}), 1.8, 2, parameters.TREF)


def test_pump_tables_need_both_branches_the_right_way():
    vctrl = [0.2, 0.9, 1.6]
    _, up, down = parameters.pump_tables(vctrl, [150e-6] * 3, vctrl, [-140e-6] * 3)
    assert up == [150e-6] * 3 and down == [140e-6] * 3
    with pytest.raises(measure.MeasureError):
        parameters.pump_tables(vctrl, [150e-6] * 3, vctrl, [140e-6] * 3)


def test_package_refuses_an_incomplete_table():
    with pytest.raises(ValueError):
        parameters.package_text(values(FREQUENCY=[2.4e9] * 10))
    with pytest.raises(ValueError):
        parameters.package_text(values(CHARGE_SKEW=[0.0, -1e-12, 1e-12]))


def test_band_and_vlock_from_the_table():
    voltages = [0.6, 0.9, 1.2]
    frequencies = [[2.5e9 - 20e6 * code + 200e6 * (v - 0.9) for v in voltages]
                   for code in range(16)]
    # 2444 MHz at 0.9 V: code 2 gives 2460, code 3 gives 2440
    assert parameters.ideal_band(voltages, frequencies, 2444e6, 0.9) == 2
    assert parameters.table_vlock(voltages, frequencies, 2, 2444e6) == pytest.approx(0.82)
    with pytest.raises(measure.MeasureError):
        parameters.ideal_band(voltages, frequencies, 2600e6, 0.9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_run_in_both_orders(order):
    results = [{"lock": 5e-6, "phase": 0}, {"lock": 7e-6, "phase": 1},
               {"lock": 6e-6, "phase": 2}][::order]
    assert model_bench.worst(results, "lock")["phase"] == 1


def test_lock_spread_over_phases():
    results = [{"channel": 2418e6, "lock": 6.0e-6}, {"channel": 2418e6, "lock": 6.5e-6},
               {"channel": 2470e6, "lock": 7.5e-6}, {"channel": 2470e6, "lock": 6.3e-6},
               {"channel": 2444e6, "lock": 7.9e-6}]
    spread, channel = model_bench.phase_spread(results)
    assert spread == pytest.approx(1.2e-6)
    assert channel == 2470e6
    spread, channel = model_bench.phase_spread(results[::-1])
    assert spread == pytest.approx(1.2e-6)
    assert channel == 2470e6


def test_lock_spread_needs_a_power_up():
    with pytest.raises(measure.MeasureError):
        model_bench.phase_spread([])
