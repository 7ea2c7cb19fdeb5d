"""Whole-loop transistor runs: open-loop frequency, start calibration and closed-loop settling."""
import os
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

import measure

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "build" / "logic" / "chortune_logic.so"
FREF = 26e6
TREF = 1 / FREF
CHANNELS = {2418e6: 0, 2444e6: 1, 2470e6: 2}
MAX_STEP = "4p"

# Logic clock-to-output delay at the slow corner, until the flow reports it
LOGIC_DELAY = "1.5n"

SAVED = ["v(xtop.tank_p)", "v(xtop.tank_n)", "v(xtop.vctrl)", "v(xtop.vz)",
         "v(xtop.ref)", "v(xtop.fdiv)", "i(vsup)"]
COLUMNS = ["time", "v(xtop.tank_p)", "v(xtop.tank_n)", "v(xtop.vctrl)", "v(xtop.vz)",
           "v(xtop.ref)", "v(xtop.fdiv)", "i(vsup)"]


@dataclass
class Corner:
    header: str
    netlist: str
    folder: Path
    vdd: float
    runs: list = field(default_factory=list)

    @classmethod
    def from_environment(cls):
        try:
            return cls(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                       Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))
        except KeyError as missing:
            raise SystemExit(f"{missing} is not set: run this bench through signoff") from None


def bits(code):
    return [(code >> bit) & 1 for bit in (3, 2, 1, 0)]


def deck(corner, name, code, stop, vctrl, vz, closed, channel=2444e6, delay=0.5e-9):
    """One run of the top level with the logic in d_cosim (closed) or its outputs held (open)."""
    vdd = corner.vdd
    high = lambda bit: f"{vdd * bit:g}"
    lines = [
        f"* chortune loop run {name}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {ROOT}/spice/chortune.spice",
        "",
        "xtop ref_in en fdiv_l mc_l hold_l pump_en_l band3_l band2_l band1_l band0_l",
        "+ ref_l divclk_l lo_p lo_n vdd 0 chortune",
        f"vsup vdd 0 {vdd}",
        "clo_p lo_p 0 50f",
        "clo_n lo_n 0 50f",
        "cref_l ref_l 0 5f",
        "cdivclk_l divclk_l 0 5f",
        "",
        "* crystal oscillator output",
        f"vref ref_source 0 pulse(0 {vdd} {delay:.4e} 0.5n 0.5n {TREF / 2 - 0.5e-9:.6e} {TREF:.6e})",
        "rref ref_source ref_in 50",
        "",
        "* enable, a little after t = 0 so the logic resets",
        f"ven en_source 0 pwl(0 0 0.2n 0 0.3n {vdd})",
        "ren en_source en 1k",
        "",
    ]
    if closed:
        chan = CHANNELS[channel]
        inputs = {"chan1": chan >> 1, "chan0": chan & 1, "force": 1}
        inputs.update({f"band_in{3 - k}": b for k, b in enumerate(bits(code))})
        for node, value in inputs.items():
            lines.append(f"v{node} {node} 0 {high(value)}")
        lines += [
            "aadc [ref_l divclk_l en chan1 chan0 force band_in3 band_in2 band_in1 band_in0]",
            "+ [d_ref d_divclk d_en d_chan1 d_chan0 d_force d_band_in3 d_band_in2 d_band_in1 d_band_in0] adc",
            f".model adc adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1p fall_delay=1p)",
            "alogic [d_ref d_divclk d_en d_chan1 d_chan0 d_force d_band_in3 d_band_in2 d_band_in1 d_band_in0]",
            "+ [d_fdiv d_mc d_hold d_pump_en d_band3 d_band2 d_band1 d_band0 d_cal_done d_chan_error] logic",
            f'.model logic d_cosim simulation="{LOGIC}" delay={LOGIC_DELAY}',
            "adac [d_fdiv d_mc d_hold d_pump_en d_band3 d_band2 d_band1 d_band0 d_cal_done d_chan_error]",
            "+ [fdiv_l mc_l hold_l pump_en_l band3_l band2_l band1_l band0_l cal_done chan_error] dac",
            f".model dac dac_bridge(out_low=0 out_high={vdd:g} t_rise=100p t_fall=100p)",
        ]
    else:
        held = {"fdiv_l": 0, "mc_l": 0, "hold_l": 0, "pump_en_l": 0}
        held.update({f"band{3 - k}_l": b for k, b in enumerate(bits(code))})
        for node, value in held.items():
            lines.append(f"v{node} {node} 0 {high(value)}")
    out = corner.folder / f"{name}.dat"
    lines += [
        "",
        f".ic v(xtop.vctrl)={vctrl:.6f} v(xtop.vz)={vz:.6f}"
        f" v(xtop.tank_p)={vdd + 0.2:g} v(xtop.tank_n)={vdd - 0.2:g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "save " + " ".join(SAVED),
        f"tran 1p {stop:.6e} 0 {MAX_STEP}",
        f"wrdata {out} " + " ".join(SAVED[:-1]) + " i(vsup)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", out


def simulate(corner, name, **settings):
    text, out = deck(corner, name, **settings)
    path = corner.folder / f"{name}.sp"
    path.write_text(text)
    if out.exists():
        out.unlink()
    wall = time.time()
    run = subprocess.run(["ngspice", "-b", path.name], cwd=corner.folder,
                         capture_output=True, text=True)
    (corner.folder / f"{name}.log").write_text(run.stdout + run.stderr)
    corner.runs.append((name, time.time() - wall))
    if run.returncode != 0 or not out.exists():
        raise SystemExit(f"ngspice failed in {name}: see {name}.log")
    data = measure.read_wrdata(out, COLUMNS)
    return data


def vco_cycles(data):
    return measure.crossings(data["time"], data["v(xtop.tank_p)"] - data["v(xtop.tank_n)"], 0.0, "rise")


def open_frequency(corner, code, vctrl, name, stop=60e-9, settle=20e-9):
    """VCO frequency with the loop held open: pump disabled, control node on its capacitors."""
    data = simulate(corner, name, code=code, stop=stop, vctrl=vctrl, vz=vctrl, closed=False)
    return measure.mean_frequency(vco_cycles(data), settle, stop - 1e-9)


def calibrated_band(corner, channel):
    """Highest code whose frequency at mid-supply is at least the channel, by four trials."""
    code = 0
    for bit in (8, 4, 2, 1):
        trial = code | bit
        if open_frequency(corner, trial, corner.vdd / 2, f"band_{trial}") >= channel:
            code = trial
    return code


def locked_voltage(corner, code, channel):
    """Control voltage of the channel in this band, by secant steps in open-loop runs."""
    v1 = corner.vdd / 2
    f1 = open_frequency(corner, code, v1, "vlock_1")
    v2 = v1 + 0.1
    f2 = open_frequency(corner, code, v2, "vlock_2")
    for step in range(3, 6):
        v3 = float(np.clip(measure.secant(v1, f1, v2, f2, channel), 0.2, corner.vdd - 0.2))
        f3 = open_frequency(corner, code, v3, f"vlock_{step}")
        if abs(f3 - channel) < 20e3:
            return v3, (f2 - f1) / (v2 - v1)
        v1, f1, v2, f2 = v2, f2, v3, f3
    raise SystemExit(f"no control voltage gives {channel / 1e6:.1f} MHz in band {code}")


def start_state(data):
    """Control node, stored node and fdiv-to-ref offset at the first compared reference edge."""
    time_axis = data["time"]
    half = float(np.max(data["v(xtop.ref)"])) / 2
    ref_edges = measure.crossings(time_axis, data["v(xtop.ref)"], half, "rise")
    fdiv_edges = measure.crossings(time_axis, data["v(xtop.fdiv)"], half, "rise")
    if ref_edges.size < 2 or fdiv_edges.size < 1:
        raise measure.MeasureError("no compared edge in the start record")
    edge = ref_edges[1]
    vctrl = float(np.interp(edge, time_axis, data["v(xtop.vctrl)"]))
    vz = float(np.interp(edge, time_axis, data["v(xtop.vz)"]))
    return edge, vctrl, vz, float(fdiv_edges[0] - edge)


def calibrate_start(corner, code, channel, vlock, offset=0.0585, tries=5):
    """Reference phase and initial voltages that give the wanted state at the first compared edge.

    The pump is idle until the second reference edge, so Cp shares charge with Cz through Rz
    for one period. We start the two nodes apart by the amount that this sharing removes,
    estimated from the previous try, and move the reference so the first edges meet.
    """
    delay = 0.5e-9
    vctrl0, vz0 = vlock + offset * 4, vlock - offset * 0.1
    for attempt in range(tries):
        data = simulate(corner, f"start_{attempt}", code=code, stop=2 * TREF + 4e-9,
                        vctrl=vctrl0, vz=vz0, closed=True, channel=channel, delay=delay)
        edge, vctrl, vz, phase = start_state(data)
        problems = measure.check_start(vctrl, vz, vlock)
        if not problems and abs(phase) < 50e-12:
            return delay, vctrl0, vz0, (vctrl, vz, phase)
        gap0, gap1 = vctrl0 - vz0, vctrl - vz
        decay = gap1 / gap0
        share = (vz - vz0) / (gap0 - gap1) if gap0 != gap1 else 0.03
        gap0 = offset / decay
        vz0 = vlock + share * offset - share * gap0
        vctrl0 = vz0 + gap0
        delay = delay + phase
        if not 0.1e-9 <= delay <= 4.5e-9:
            delay = 0.1e-9 + (delay - 0.1e-9) % (TREF / 94 * 8)
    raise SystemExit(f"start not reached after {tries} tries: Vctrl {1e3 * (vctrl - vlock):.2f} mV, "
                     f"Vz {1e3 * (vz - vlock):.2f} mV, phase {phase * 1e12:.0f} ps")


def settle(corner, channel, stop=2.0e-6):
    """Closed-loop run from the calibrated band with the control node 60 mV off lock."""
    code = calibrated_band(corner, channel)
    vlock, kvco = locked_voltage(corner, code, channel)
    delay, vctrl0, vz0, start = calibrate_start(corner, code, channel, vlock)
    data = simulate(corner, "settle", code=code, stop=stop + TREF + 2e-9, vctrl=vctrl0,
                    vz=vz0, closed=True, channel=channel, delay=delay)

    time_axis = data["time"]
    half = corner.vdd / 2
    cycles = vco_cycles(data)
    ref_edges = measure.crossings(time_axis, data["v(xtop.ref)"], half, "rise")
    fdiv_edges = measure.crossings(time_axis, data["v(xtop.fdiv)"], half, "rise")
    compared = ref_edges[1:]
    mids, freqs = measure.period_frequency(cycles, compared)
    settled = measure.settling_time(mids, freqs, channel, 100e3, stop)
    mean = measure.mean_frequency(cycles, 1.5e-6, stop)
    tail = (fdiv_edges > stop - 0.5e-6) & (fdiv_edges < stop)
    lock_phase = np.array([fdiv - compared[np.argmin(np.abs(compared - fdiv))]
                           for fdiv in fdiv_edges[tail]])
    return {
        "band_code": code,
        "vlock_v": vlock,
        "kvco_mhz_v": kvco / 1e6,
        "start_vctrl_mv": 1e3 * (start[0] - vlock),
        "start_vz_mv": 1e3 * (start[1] - vlock),
        "start_phase_ps": 1e12 * start[2],
        "lock_phase_ps": 1e12 * float(np.mean(lock_phase)) if lock_phase.size else float("nan"),
        "settle_us": settled * 1e6,
        "error_khz": abs(mean - channel) / 1e3,
        "power_mw": 1e3 * measure.power(time_axis, data["i(vsup)"], corner.vdd, 1.5e-6, stop),
    }, data
