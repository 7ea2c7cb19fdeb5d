"""Parameters of the real-number model from block runs on transistors, and their package."""
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from loop_run import LOGIC_DELAY as LOOP_LOGIC_DELAY  # noqa: E402
from loop_run import MC_EXTRA_DELAY as LOOP_MC_EXTRA_DELAY  # noqa: E402
from loop_run import Corner, child_cpu  # noqa: E402,F401
from oscillator import oscillator  # noqa: E402

FREF = 26e6
TREF = 1 / FREF
CHANNELS = (2418e6, 2444e6, 2470e6)

# Logic clock-to-output delays, the loop runs' own
LOGIC_DELAY = float(LOOP_LOGIC_DELAY.removesuffix("n")) * 1e-9
MC_EXTRA_DELAY = float(LOOP_MC_EXTRA_DELAY.removesuffix("n")) * 1e-9
# buf_2 and buf_4 between the logic and the analog blocks, and the retiming flop's
# clock-to-output, from the sky130_fd_sc_hd tt Liberty at light loads
BUFFER_DELAY = 0.1e-9
RETIME_DELAY = 0.3e-9
# The prescaler's hold latch closes on the qa fall three input cycles after out rises
MC_LATCH = 3
PUMP_STEP = 50e-12

# Oscillator sweep: control points about mid-supply, where the search counts, and down to
# where the lowest locked Vctrl lies (Vmid less a step and a count)
VCTRL_OFFSETS = (0.1, -0.1, -0.3)
SWEEP_SETTLE = 60e-9
SWEEP_HOLD = 25e-9
SWEEP_WINDOW = 10e-9
MAX_STEP = "8p"

# Pump currents from 0.2 V to VDD - 0.2 V
PUMP_MARGIN = 0.2
PUMP_STEP_V = 0.1

# Charge runs: the outer two lie this far either side of the skew of zero charge, which is
# looked for within the reach
CHARGE_SPAN = 100e-12
CHARGE_REACH = 400e-12
# fdiv's driver trails its source by about this much more than ref's buffer at tt
DRIVER_LAG = 85e-12

STARTUP_ENABLE = 20e-9
STARTUP_STOP = 400e-9


def template(name, **fields):
    return (ROOT / "model" / f"{name}.sp").read_text().format(**fields)


def ngspice(corner, name, text, outputs):
    """One batch run in the corner's folder, on one thread. Every output file must appear."""
    folder = Path(corner.folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / f"{name}.sp").write_text(text)
    for out in outputs:
        if Path(out).exists():
            Path(out).unlink()
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                         text=True)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    # Gmin stepping at the start of some oscillator runs passes the varactor model through
    # an out-of-range cosh and then converges, so only that message is let through.
    errors = [line for line in log.splitlines()
              if "Error" in line and "out of range for cosh" not in line]
    if run.returncode != 0 or errors or not all(Path(out).exists() for out in outputs):
        raise SystemExit(f"ngspice failed in {name}: see {name}.log")
    return log


def bits(code):
    return [(code >> bit) & 1 for bit in (3, 2, 1, 0)]


def midpoint(vdd):
    return vdd / 2


# Oscillator

def sweep_plan(vdd):
    """Segments (code, vctrl, start, end) of the one oscillator run: every band at every
    control point, the points walked up and down in turn so only the band steps at a change."""
    voltages = [round(midpoint(vdd) + offset, 6) for offset in VCTRL_OFFSETS]
    segments = []
    end = SWEEP_SETTLE - SWEEP_HOLD
    for code in range(16):
        for vctrl in (voltages if code % 2 == 0 else voltages[::-1]):
            start, end = end, end + SWEEP_HOLD
            segments.append((code, vctrl, start, end))
    return segments


def sweep_sources(segments, vdd, edge=0.5e-9):
    """PWL points of the control voltage and the four band bits."""
    def pwl(values):
        points = [f"0 {values[0]:g}"]
        for (_, _, start, _), before, after in zip(segments[1:], values, values[1:]):
            if after != before:
                points += [f"{start:.6e} {before:g}", f"{start + edge:.6e} {after:g}"]
        return " ".join(points)

    control = pwl([vctrl for _, vctrl, _, _ in segments])
    bands = [pwl([vdd * bits(code)[k] for code, _, _, _ in segments]) for k in range(4)]
    return control, bands


def sweep_frequencies(time, tank, segments, window=SWEEP_WINDOW):
    """Mean frequency over the last 'window' of every segment: {(code, vctrl): Hz}."""
    cycles = measure.crossings(time, tank, 0.0, "rise")
    return {(code, vctrl): measure.mean_frequency(cycles, end - window, end)
            for code, vctrl, _, end in segments}


def vco_table(corner):
    """Frequencies of every band at the sweep's control points, from one run."""
    segments = sweep_plan(corner.vdd)
    control, bands = sweep_sources(segments, corner.vdd)
    out = Path(corner.folder) / "vco_sweep.dat"
    stop = segments[-1][3] + 0.5e-9
    ngspice(corner, "vco_sweep", template(
        "vco_sweep", header=corner.header, netlist=corner.netlist, vdd=corner.vdd,
        oscillator=oscillator(), control=control, band3=bands[0], band2=bands[1],
        band1=bands[2], band0=bands[3], tank_p=corner.vdd + 0.1, tank_n=corner.vdd - 0.1,
        stop=f"{stop:.6e}", max_step=MAX_STEP, out=out), [out])
    data = measure.read_wrdata(out, ["time", "vd"])
    found = sweep_frequencies(data["time"], data["vd"], segments)
    voltages = sorted({vctrl for _, vctrl, _, _ in segments})
    return voltages, [[found[(code, vctrl)] for vctrl in voltages] for code in range(16)]


def table_frequency(voltages, frequencies, code, vctrl):
    """Straight-line reading of the table, enough to place the charge runs."""
    return float(np.interp(vctrl, voltages, frequencies[code]))


def ideal_band(voltages, frequencies, channel, vmid):
    """Highest code whose frequency at mid-supply is at least the channel."""
    codes = [code for code in range(16)
             if table_frequency(voltages, frequencies, code, vmid) >= channel]
    if not codes:
        raise measure.MeasureError(f"no band reaches {channel / 1e6:.0f} MHz at mid-supply")
    return max(codes)


def table_vlock(voltages, frequencies, code, channel):
    """Control voltage of the channel in a band, on the table's straight lines."""
    curve = frequencies[code]
    if not min(curve) <= channel <= max(curve):
        raise measure.MeasureError(f"band {code} does not hold {channel / 1e6:.0f} MHz "
                                   f"between {voltages[0]} and {voltages[-1]} V")
    return float(np.interp(channel, curve, voltages))


# Start-up

def startup_time(time, tank, supply, enable, tolerance=0.05, final_span=50e-9):
    """From enable until the tank amplitude and the supply current stay within tolerance of
    their final values, which are their means over the last final_span."""
    time = np.asarray(time, dtype=float)
    tank = np.asarray(tank, dtype=float)
    current = np.abs(np.asarray(supply, dtype=float))
    cycles = measure.crossings(time, tank, 0.0, "rise")
    if cycles.size < 20:
        raise measure.MeasureError("the oscillator did not start")
    peaks = np.array([tank[(time >= a) & (time < b)].max() for a, b in zip(cycles, cycles[1:])])
    ends = cycles[1:]
    final = ends >= time[-1] - final_span
    amplitude = float(np.mean(peaks[final]))
    off = np.nonzero(np.abs(peaks - amplitude) > tolerance * amplitude)[0]
    if off.size and off[-1] == peaks.size - 1:
        raise measure.MeasureError("the amplitude has not settled at the end of the record")
    amplitude_ready = ends[off[-1] + 1] if off.size else ends[0]

    # supply current over whole cycles, to take out the ripple at the VCO frequency
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    at = np.interp(cycles, time, charge)
    mean_current = np.diff(at) / np.diff(cycles)
    final_current = float(np.mean(mean_current[final]))
    off = np.nonzero(np.abs(mean_current - final_current) > tolerance * final_current)[0]
    if off.size and off[-1] == mean_current.size - 1:
        raise measure.MeasureError("the supply current has not settled at the end of the record")
    current_ready = ends[off[-1] + 1] if off.size else ends[0]
    return float(max(amplitude_ready, current_ready) - enable)


def startup(corner):
    out = Path(corner.folder) / "startup.dat"
    ngspice(corner, "startup", template(
        "startup", header=corner.header, netlist=corner.netlist, vdd=corner.vdd,
        oscillator=oscillator("en"), enable=f"{STARTUP_ENABLE:.6e}",
        enable_end=f"{STARTUP_ENABLE + 0.1e-9:.6e}", vmid=midpoint(corner.vdd),
        stop=f"{STARTUP_STOP:.6e}", out=out), [out])
    data = measure.read_wrdata(out, ["time", "vd", "supply"])
    return startup_time(data["time"], data["vd"], data["supply"], STARTUP_ENABLE)


# Filter and hold

def filter_values(freq, impedance):
    """Rz, Cz and Cp from the impedance at the control node: Cp from the top frequency, then
    Rz and Cz from what is left in series at the frequencies a decade either side of the zero."""
    freq = np.asarray(freq, dtype=float)
    admittance = 1 / np.asarray(impedance, dtype=complex)
    omega = 2 * np.pi * freq
    if freq.size < 10 or np.any(~np.isfinite(admittance)):
        raise measure.MeasureError("too few or unreadable filter points")
    cp = float(admittance[-1].imag / omega[-1])
    branch = 1 / (admittance - 1j * omega * cp)
    low = slice(0, freq.size // 3)
    cz = float(np.median(-1 / (omega[low] * branch[low].imag)))
    zero = 1 / (2 * np.pi * np.median(branch.real[: freq.size // 2]) * cz)
    near = (freq > zero / 10) & (freq < zero * 10)
    if near.sum() < 3:
        raise measure.MeasureError("too few points about the filter's zero")
    rz = float(np.median(branch.real[near]))
    if not (rz > 0 and cz > 0 and cp > 0):
        raise measure.MeasureError(f"filter values out of range: Rz {rz}, Cz {cz}, Cp {cp}")
    return rz, cz, cp


def filter_loads(corner, vctrl, code):
    out = Path(corner.folder) / "filter_loads.dat"
    bands = {f"band{3 - k}": corner.vdd * b for k, b in enumerate(bits(code))}
    ngspice(corner, "filter_loads", template(
        "filter_loads", header=corner.header, netlist=corner.netlist, vdd=corner.vdd,
        vctrl=vctrl, out=out, **bands), [out])
    data = measure.read_wrdata(out, ["frequency", "zr", "zi"])
    return filter_values(data["frequency"], data["zr"] + 1j * data["zi"])


def hold_values(time, vz, hold, vdd, capacitance):
    """Tap voltage and Thevenin resistance of the hold, from Vz charging from zero."""
    time = np.asarray(time, dtype=float)
    vz = np.asarray(vz, dtype=float)
    asserted = measure.crossings(time, hold, vdd / 2, "rise")
    if asserted.size == 0:
        raise measure.MeasureError("hold never asserted")
    final = float(np.mean(vz[time >= time[-1] - 20e-9]))
    start = float(np.interp(asserted[0], time, vz))
    target = start + (1 - np.exp(-1)) * (final - start)
    reached = measure.crossings(time, vz, target, "rise" if final > start else "fall")
    reached = reached[reached > asserted[0]]
    if reached.size == 0 or abs(final - start) < 0.1:
        raise measure.MeasureError("Vz did not move to the tap")
    tau = float(reached[0] - asserted[0])
    if time[-1] - asserted[0] < 8 * tau:
        raise measure.MeasureError("the record is too short for the hold to settle")
    return final, tau / capacitance


def hold(corner, stop=400e-9):
    out_tran = Path(corner.folder) / "hold_tran.dat"
    out_ac = Path(corner.folder) / "hold_ac.dat"
    ngspice(corner, "hold_filter", template(
        "hold_filter", header=corner.header, netlist=corner.netlist, vdd=corner.vdd,
        stop=f"{stop:.6e}", out_tran=out_tran, out_ac=out_ac), [out_tran, out_ac])
    ac = measure.read_wrdata(out_ac, ["frequency", "yi"])
    # filter capacitance at 10 kHz, where Rz is far below Cz's reactance, and the wires
    capacitance = float(ac["yi"][0] / (2 * np.pi * ac["frequency"][0])) + 30e-15
    tran = measure.read_wrdata(out_tran, ["time", "v(vz)", "v(hold)"])
    return hold_values(tran["time"], tran["v(vz)"], tran["v(hold)"], corner.vdd, capacitance)


# Pump

def pump_dc(corner):
    """Up and down DC currents against Vctrl, each as a positive magnitude."""
    folder = Path(corner.folder)
    out_up, out_down = folder / "pump_up.dat", folder / "pump_down.dat"
    ngspice(corner, "pump_dc", template(
        "pump_dc", header=corner.header, netlist=corner.netlist, vdd=corner.vdd,
        low=PUMP_MARGIN, high=round(corner.vdd - PUMP_MARGIN, 6), step=PUMP_STEP_V,
        out_up=out_up, out_down=out_down), [out_up, out_down])
    up = measure.read_wrdata(out_up, ["v-sweep", "current"])
    down = measure.read_wrdata(out_down, ["v-sweep", "current"])
    return pump_tables(up["v-sweep"], up["current"], down["v-sweep"], down["current"])


def pump_tables(up_vctrl, up_current, down_vctrl, down_current):
    """Sourcing and sinking currents on one Vctrl grid. Either branch flowing the wrong way
    would be a pump that cannot steer, so it fails."""
    up_vctrl, down_vctrl = np.asarray(up_vctrl, float), np.asarray(down_vctrl, float)
    if up_vctrl.size < 2 or not np.allclose(up_vctrl, down_vctrl):
        raise measure.MeasureError("up and down sweeps differ in Vctrl")
    up_current = np.asarray(up_current, float)
    down_current = np.asarray(down_current, float)
    # the sweep source takes the sourced current in and gives the sunk current out
    if np.median(up_current) <= 0 or np.median(down_current) >= 0:
        raise measure.MeasureError("a pump branch flows the wrong way")
    return list(up_vctrl), list(np.maximum(up_current, 0)), list(np.maximum(-down_current, 0))


def overlap_from_record(time, up, dn, vdd):
    """Time that both outputs are high on the last comparison, from the later rise."""
    rises_up = measure.crossings(time, up, vdd / 2, "rise")
    rises_dn = measure.crossings(time, dn, vdd / 2, "rise")
    falls_up = measure.crossings(time, up, vdd / 2, "fall")
    falls_dn = measure.crossings(time, dn, vdd / 2, "fall")
    if min(rises_up.size, rises_dn.size, falls_up.size, falls_dn.size) == 0:
        raise measure.MeasureError("no complete up and down pulses")
    later = max(rises_up[-1], rises_dn[-1])
    ends = [falls[falls > later] for falls in (falls_up, falls_dn)]
    if min(end.size for end in ends) == 0:
        raise measure.MeasureError("the last pulses do not end in the record")
    return float(min(ends[0][0], ends[1][0]) - later)


def pfd_overlap(corner, vctrl, periods=1):
    out = Path(corner.folder) / "pfd_overlap.dat"
    ngspice(corner, "pfd_overlap", template(
        "pfd_overlap", header=corner.header, netlist=corner.netlist, vdd=corner.vdd,
        vctrl=vctrl, period=TREF, high=TREF / 2 - 0.1e-9, stop=periods * TREF + 5e-9,
        out=out), [out])
    data = measure.read_wrdata(out, ["time", "v(up)", "v(dn)"])
    return overlap_from_record(data["time"], data["v(up)"], data["v(dn)"], corner.vdd)


def pump_charge(corner, vctrl, icp, span=CHARGE_SPAN, periods=2, parallel=2):
    """Charge a period against skew near lock: (skews, charges), sorted by skew.

    Each point is one run of benches/pump_charge.sp (bias, refbuf, phase detector, pump and
    OTA into the loop filter and the idle oscillator). The first run is at zero skew, and the other two lie 'span' either side
    of the skew of zero charge that the first run and Icp give. fdiv's source is placed for
    each skew less the drivers' lag, which the first run measures.
    """
    from concurrent.futures import ThreadPoolExecutor

    deck = (ROOT / "benches" / "pump_charge.sp").read_text()
    stop = (periods + 1) * TREF

    def one(index, delay):
        name = f"charge_{index}"
        out = Path(corner.folder) / f"{name}.dat"
        text = deck.format(header=corner.header, netlist=corner.netlist, vdd=corner.vdd,
                           vctrl=vctrl, period=TREF, high=TREF / 2 - 0.1e-9, stop=stop,
                           out=out, div_start=TREF + delay)
        ngspice(corner, name, text, [out])
        data = measure.read_wrdata(out, ["time", "i(vctrl)", "v(ref)", "v(fdiv)"])
        return measure.block_charge(data, corner.vdd, periods, TREF)

    first = one(0, DRIVER_LAG)
    lag = DRIVER_LAG - first[0]
    zero = float(np.clip(first[0] - first[1] / icp, -CHARGE_REACH, CHARGE_REACH))
    with ThreadPoolExecutor(max_workers=parallel) as pool:
        points = [first] + list(pool.map(one, (1, 2), (zero - span + lag, zero + span + lag)))
    points.sort()
    return [skew for skew, _ in points], [charge for _, charge in points]


# Prescaler

def prescaler_delay_from_record(time, tank, qb, divclk, vdd, settle=10e-9):
    """Mean delay from the tank's rising crossing before the input edge that clocks the
    divide-by-2 (qb falling) to the divclk rising edge."""
    tank_edges = measure.crossings(time, tank, 0.0, "rise")
    qb_falls = measure.crossings(time, qb, 0.0, "fall")
    divclk_edges = measure.crossings(time, divclk, vdd / 2, "rise")
    delays = []
    for edge in divclk_edges[divclk_edges > settle]:
        clocking = qb_falls[qb_falls < edge]
        if clocking.size == 0:
            continue
        before = tank_edges[tank_edges < clocking[-1]]
        if before.size:
            delays.append(edge - before[-1])
    if len(delays) < 3:
        raise measure.MeasureError("too few divclk edges behind the oscillator")
    return float(np.mean(delays))


def prescaler_delay(corner, stop=30e-9):
    out = Path(corner.folder) / "prescaler_delay.dat"
    ngspice(corner, "prescaler_delay", template(
        "prescaler_delay", header=corner.header, netlist=corner.netlist, vdd=corner.vdd,
        vctrl=midpoint(corner.vdd), tank_p=corner.vdd + 0.1, tank_n=corner.vdd - 0.1,
        stop=f"{stop:.6e}", out=out), [out])
    data = measure.read_wrdata(out, ["time", "vd", "qb", "v(divclk)"])
    return prescaler_delay_from_record(data["time"], data["vd"], data["qb"], data["v(divclk)"],
                                       corner.vdd)


# Package

SCALARS = {
    "VDD": "real", "CHARGE_VCTRL": "real", "OVERLAP": "real", "PUMP_STEP": "real",
    "RZ": "real", "CZ": "real", "CP": "real", "HOLD_VOLTAGE": "real",
    "HOLD_RESISTANCE": "real", "PRESCALER_DELAY": "real", "MC_LATCH": "int",
    "LOGIC_DELAY": "real", "MC_EXTRA_DELAY": "real", "BUFFER_DELAY": "real",
    "RETIME_DELAY": "real", "STARTUP_TIME": "real", "VARACTOR_SHARE": "real", "VARACTOR_TAU": "real",
}
TABLES = ("VCTRL", "FREQUENCY", "PUMP_VCTRL", "IUP", "IDN", "CHARGE_SKEW", "CHARGE")


def package_text(values):
    """The loop_parameters package for one corner. FREQUENCY holds 16 bands of POINTS."""
    points = len(values["VCTRL"])
    if len(values["FREQUENCY"]) != 16 * points:
        raise ValueError(f"FREQUENCY holds {len(values['FREQUENCY'])} values, not 16 x {points}")
    for table, partner in (("IUP", "PUMP_VCTRL"), ("IDN", "PUMP_VCTRL"),
                           ("CHARGE", "CHARGE_SKEW")):
        if len(values[table]) != len(values[partner]):
            raise ValueError(f"{table} and {partner} differ in length")
    for axis in ("VCTRL", "PUMP_VCTRL", "CHARGE_SKEW"):
        if len(values[axis]) < 2 or np.any(np.diff(values[axis]) <= 0):
            raise ValueError(f"{axis} must rise, with at least two points")
    missing = [name for name in list(SCALARS) + list(TABLES) if name not in values]
    if missing:
        raise ValueError(f"no value for {missing}")
    lines = ["// generated for one corner by model/parameters.py", "package loop_parameters;",
             f"  localparam int POINTS = {points};",
             f"  localparam int PUMP_POINTS = {len(values['PUMP_VCTRL'])};",
             f"  localparam int CHARGE_POINTS = {len(values['CHARGE_SKEW'])};"]
    for name, kind in SCALARS.items():
        text = f"{int(values[name])}" if kind == "int" else f"{float(values[name]):.12e}"
        lines.append(f"  localparam {kind} {name} = {text};")
    for name in TABLES:
        items = ", ".join(f"{float(value):.12e}" for value in values[name])
        lines.append(f"  real {name} [{len(values[name])}] = '{{{items}}};")
    lines.append("endpackage")
    return "\n".join(lines) + "\n"


def write_package(folder, values):
    path = Path(folder) / "loop_parameters.sv"
    path.write_text(package_text(values))
    return path


def fixed_values():
    """Values that no run of this bench measures."""
    return {"PUMP_STEP": PUMP_STEP, "MC_LATCH": MC_LATCH, "LOGIC_DELAY": LOGIC_DELAY,
            "MC_EXTRA_DELAY": MC_EXTRA_DELAY, "BUFFER_DELAY": BUFFER_DELAY,
            "RETIME_DELAY": RETIME_DELAY}


# Varactor lag

VARACTOR_STEP_AT = 120e-9
VARACTOR_STEP = 0.05
VARACTOR_STOP = 200e-9
VARACTOR_TAUS = np.geomspace(5e-9, 300e-9, 60)


def varactor_lag(time, tank, step_at, stop, window=5e-9, skip=5e-9):
    """Share of the frequency step that follows a Vctrl step only slowly, and its time
    constant, from f(t) = f_end - share (f_end - f_before) exp(-(t - step_at) / tau) fitted to
    5 ns windows from 5 ns after the step. The time constant is picked from a fixed grid."""
    cycles = measure.crossings(time, tank, 0.0, "rise")
    before = measure.mean_frequency(cycles, step_at - 16e-9, step_at - 1e-9)
    starts = np.arange(step_at + skip, stop - window - 1e-12, window)
    if starts.size < 6:
        raise measure.MeasureError("too few windows after the Vctrl step")
    mids = starts + window / 2 - step_at
    freqs = np.array([measure.mean_frequency(cycles, a, a + window) for a in starts])
    best = None
    for tau in VARACTOR_TAUS:
        basis = np.column_stack([np.ones_like(mids), -np.exp(-mids / tau)])
        solution, residual, *_ = np.linalg.lstsq(basis, freqs, rcond=None)
        error = float(np.sum((basis @ solution - freqs) ** 2))
        if best is None or error < best[0]:
            best = (error, tau, solution)
    _, tau, (final, slow) = best
    if abs(final - before) < 1e5:
        raise measure.MeasureError("the Vctrl step did not move the frequency")
    return float(np.clip(slow / (final - before), 0.0, 1.0)), float(tau)


def varactor(corner, code, vctrl):
    out = Path(corner.folder) / "varactor_step.dat"
    bands = {f"band{3 - k}": corner.vdd * b for k, b in enumerate(bits(code))}
    ngspice(corner, "varactor_step", template(
        "varactor_step", header=corner.header, netlist=corner.netlist, vdd=corner.vdd,
        oscillator=oscillator(), vctrl=vctrl, step_at=f"{VARACTOR_STEP_AT:.6e}",
        step_end=f"{VARACTOR_STEP_AT + 0.1e-9:.6e}", stepped=vctrl + VARACTOR_STEP,
        tank_p=corner.vdd + 0.1, tank_n=corner.vdd - 0.1, stop=f"{VARACTOR_STOP:.6e}",
        max_step=MAX_STEP, out=out, **bands), [out])
    data = measure.read_wrdata(out, ["time", "vd"])
    return varactor_lag(data["time"], data["vd"], VARACTOR_STEP_AT, VARACTOR_STOP)
