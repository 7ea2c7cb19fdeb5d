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
DIVIDE_NOMINAL = 94
MAX_STEP = "4p"

# Logic clock-to-output delay at the slow corner, until the flow reports it
LOGIC_DELAY = "1.5n"

SAVED = ["v(xtop.tank_p)", "v(xtop.tank_n)", "v(xtop.vctrl)", "v(xtop.vz)",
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


def deck(corner, name, code, stop, vctrl, vz, closed, channel=2444e6, delay=0.5e-9,
         force=True, extra=(), max_step=MAX_STEP, state=None):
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
        "* bias enabled throughout, logic enabled a little after t = 0 so that it resets",
        f"ven en_source 0 {vdd}",
        "ren en_source en 1k",
        f"vlogic_en logic_en 0 pwl(0 0 0.2n 0 0.3n {vdd})",
        "",
    ]
    if closed:
        chan = CHANNELS[channel]
        inputs = {"chan1": chan >> 1, "chan0": chan & 1, "force": int(force)}
        inputs.update({f"band_in{3 - k}": b for k, b in enumerate(bits(code))})
        for node, value in inputs.items():
            lines.append(f"v{node} {node} 0 {high(value)}")
        lines += [
            "aadc [ref_l divclk_l logic_en chan1 chan0 force band_in3 band_in2 band_in1 band_in0]",
            "+ [d_ref d_divclk d_en d_chan1 d_chan0 d_force d_band_in3 d_band_in2 d_band_in1 d_band_in0] adc",
            f".model adc adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1p fall_delay=1p)",
            "alogic [d_ref d_divclk d_en d_chan1 d_chan0 d_force d_band_in3 d_band_in2 d_band_in1 d_band_in0]",
            "+ [d_fdiv d_mc d_hold d_pump_en d_band3 d_band2 d_band1 d_band0 d_cal_done d_chan_error",
            "+ d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0] logic",
            f'.model logic d_cosim simulation="{LOGIC}" delay={LOGIC_DELAY}',
            "adac [d_fdiv d_mc d_hold d_pump_en d_band3 d_band2 d_band1 d_band0 d_cal_done d_chan_error",
            "+ d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0]",
            "+ [fdiv_l mc_l hold_l pump_en_l band3_l band2_l band1_l band0_l cal_done chan_error",
            "+ count7 count6 count5 count4 count3 count2 count1 count0] dac",
            f".model dac dac_bridge(out_low=0 out_high={vdd:g} t_rise=100p t_fall=100p)",
        ]
    else:
        held = {"fdiv_l": 0, "mc_l": 0, "hold_l": 0, "pump_en_l": 0}
        held.update({f"band{3 - k}_l": b for k, b in enumerate(bits(code))})
        for node, value in held.items():
            lines.append(f"v{node} {node} 0 {high(value)}")
    out = corner.folder / f"{name}.dat"
    saved = SAVED + list(extra)
    lines += [
        "",
        "* tank kicked by 60 mV, slow oscillator nodes at their running state",
        f".ic v(xtop.vctrl)={vctrl:.6f} v(xtop.vz)={vz:.6f}"
        f" v(xtop.tank_p)={vdd + 0.03:g} v(xtop.tank_n)={vdd - 0.03:g}",
    ]
    lines += [f".ic v(xtop.{node})={value:.6f}" for node, value in sorted((state or {}).items())]
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "save " + " ".join(saved),
        f"tran 1p {stop:.6e} 0 {max_step}",
        f"wrdata {out} " + " ".join(saved),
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
    return measure.read_wrdata(out, ["time"] + SAVED + list(settings.get("extra", ())))


STEADY_DECK = """* oscillator running state
.include {header}
.include {netlist}
xbias vdd ivco ibuf icml icp iota vvar vdd 0 bias
xvco vctrl vvar band3 band2 band1 band0 tank_p tank_n ivco vdd 0 vco
xcoil tank_p tank_n vdd coil
xvcobuf tank_p tank_n ibuf pre_p pre_n lo_p lo_n vdd 0 vcobuf
vsup vdd 0 {vdd}
ricml icml vdd 10k
ricp icp vdd 20k
riota iota vdd 50k
cpre_p pre_p 0 30f
cpre_n pre_n 0 30f
clo_p lo_p 0 50f
clo_n lo_n 0 50f
cvctrl vctrl 0 50p
{bands}
.ic v(tank_p)={tank_p} v(tank_n)={tank_n} v(vctrl)={vctrl}
.control
set wr_singlescale
set wr_vecnames
tran 1p {stop} {start} {max_step}
wrdata {out} all
.endc
.end
"""


def steady_state(corner, code, vctrl, stop=250e-9, max_step=MAX_STEP, with_frequency=False):
    """Mean voltages of the oscillator's inner nodes once its bias networks have settled.

    The varactor gates and the bank switch drains are biased through large resistors and
    take 100 to 200 ns to settle after the tank starts. The loop runs start them here.
    """
    vdd = corner.vdd
    name = f"steady_{code}_{vctrl:.3f}"
    out = corner.folder / f"{name}.dat"
    bands = "\n".join(f"vband{bit} band{bit} 0 {vdd * value:g}"
                      for bit, value in zip((3, 2, 1, 0), bits(code)))
    text = STEADY_DECK.format(header=corner.header, netlist=corner.netlist, vdd=vdd,
                              bands=bands, tank_p=vdd + 0.03, tank_n=vdd - 0.03, vctrl=vctrl,
                              stop=stop, start=stop - 30e-9, max_step=max_step, out=out)
    (corner.folder / f"{name}.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=corner.folder,
                         capture_output=True, text=True)
    (corner.folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not out.exists():
        raise SystemExit(f"ngspice failed in {name}: see {name}.log")
    with open(out) as handle:
        names = handle.readline().split()
        values = np.loadtxt(handle, ndmin=2)
    state = {}
    for index, column in enumerate(names):
        if column.startswith(("xvco.", "xvcobuf.")) and "#" not in column:
            state[column] = float(np.mean(values[:, index]))
    if not state:
        raise SystemExit(f"{name}: no oscillator node in the record")
    if not with_frequency:
        return state
    time_axis = values[:, names.index("time")]
    tank = values[:, names.index("tank_p")] - values[:, names.index("tank_n")]
    cycles = measure.crossings(time_axis, tank, 0.0, "rise")
    return (state, measure.mean_frequency(cycles, cycles[0], cycles[-1]),
            float(np.mean(values[:, names.index("vctrl")])))


def vco_cycles(data):
    return measure.crossings(data["time"], data["v(xtop.tank_p)"] - data["v(xtop.tank_n)"], 0.0, "rise")


def open_frequency(corner, code, vctrl, name, stop=45e-9, settle=15e-9, max_step=MAX_STEP,
                   state=None):
    """VCO frequency with the loop held open, and the mean control voltage it was measured at.

    The pump is disabled and the control node rests on its capacitors. It still moves by a
    few mV while the tank amplitude builds up, through the varactors' charge, so the
    frequency belongs to the measured mean voltage and not to the initial one.
    """
    data = simulate(corner, name, code=code, stop=stop, vctrl=vctrl, vz=vctrl, closed=False,
                    max_step=max_step, state=state)
    window = (data["time"] >= settle) & (data["time"] <= stop - 1e-9)
    freq = measure.mean_frequency(vco_cycles(data), settle, stop - 1e-9)
    return freq, float(np.mean(data["v(xtop.vctrl)"][window]))


def calibrated_band(corner, channel):
    """Highest code whose frequency at mid-supply is at least the channel, by four trials.

    The trials run the oscillator, its buffer and the bias alone, which is enough to pick
    the band. Vlock is then found on the whole netlist.
    """
    code = 0
    for bit in (8, 4, 2, 1):
        trial = code | bit
        if steady_state(corner, trial, corner.vdd / 2, with_frequency=True)[1] >= channel:
            code = trial
    return code


def held_frequency(corner, code, vctrl, name):
    """Whole-netlist open-loop frequency, started from the oscillator's running state there.

    The tank's start still pushes charge into the control node, which then relaxes into Cz
    through Rz, so the measurement waits 100 ns.
    """
    return open_frequency(corner, code, vctrl, name, stop=160e-9, settle=100e-9,
                          state=steady_state(corner, code, vctrl))


def locked_voltage(corner, code, channel, tries=5):
    """Control voltage of the channel in this band.

    Secant steps on the oscillator alone come within 1 MHz, then two whole-netlist
    open-loop runs 30 mV apart give Vlock by interpolation, with the same step settings
    as the settling run.
    """
    points = []
    for requested in (corner.vdd / 2, corner.vdd / 2 + 0.1):
        _, freq, measured = steady_state(corner, code, requested, with_frequency=True)
        points.append((measured, freq))
    for _ in range(tries):
        (v1, f1), (v2, f2) = points[-2:]
        target = float(np.clip(measure.secant(v1, f1, v2, f2, channel), 0.2, corner.vdd - 0.2))
        _, freq, measured = steady_state(corner, code, target, with_frequency=True)
        points.append((measured, freq))
        if abs(freq - channel) < 1e6:
            break
    else:
        raise SystemExit(f"no control voltage gives {channel / 1e6:.1f} MHz in band {code} "
                         f"after {tries} steps")
    f_low, v_low = held_frequency(corner, code, target - 0.015, "vlock_low")
    f_high, v_high = held_frequency(corner, code, target + 0.015, "vlock_high")
    return measure.secant(v_low, f_low, v_high, f_high, channel), (f_high - f_low) / (v_high - v_low)


def start_state(data):
    """Control node, stored node and fdiv-to-ref offset at the first compared reference edge."""
    time_axis = data["time"]
    half = float(np.max(data["v(xtop.ref)"])) / 2
    ref_edges = measure.crossings(time_axis, data["v(xtop.ref)"], half, "rise")
    fdiv_edges = measure.crossings(time_axis, data["v(xtop.fdiv)"], half, "rise")
    if ref_edges.size < 2 or fdiv_edges.size < 1:
        raise measure.MeasureError("no compared edge in the start record")
    edge = ref_edges[1]
    # Vctrl carries a ripple at twice the VCO frequency from the varactor wells
    near = (time_axis >= edge - 2e-9) & (time_axis <= edge)
    if near.sum() < 10:
        raise measure.MeasureError("too few points before the first compared edge")
    vctrl = float(np.mean(data["v(xtop.vctrl)"][near]))
    vz = float(np.mean(data["v(xtop.vz)"][near]))
    return edge, vctrl, vz, float(fdiv_edges[0] - edge)


def calibrate_start(corner, code, channel, vlock, state, offset=0.0585, tries=5):
    """Reference phase and initial voltages that give the wanted state at the first compared edge.

    The pump is idle until the second reference edge, so Cp shares charge with Cz through Rz
    for one period, and the tank's start moves the control node too. We solve for the two
    initial voltages by Newton steps with a Broyden update, starting from the Jacobian of
    plain charge sharing, and move the reference so that the first edges meet.
    """
    share, decay = 0.03, 0.25
    jacobian = np.array([[share + (1 - share) * decay, (1 - share) * (1 - decay)],
                         [share * (1 - decay), (1 - share) + share * decay]])
    target = np.array([vlock + offset, vlock])
    initial = np.linalg.solve(jacobian, target)
    delay = 0.5e-9
    previous = None
    for attempt in range(tries):
        data = simulate(corner, f"start_{attempt}", code=code, stop=2 * TREF + 4e-9,
                        vctrl=initial[0], vz=initial[1], closed=True, channel=channel,
                        delay=delay, state=state)
        _, vctrl, vz, phase = start_state(data)
        reached = np.array([vctrl, vz])
        if not measure.check_start(vctrl, vz, vlock) and abs(phase) < 50e-12:
            return delay, initial, (vctrl, vz, phase)
        if previous is not None:
            step, change = initial - previous[0], reached - previous[1]
            if np.dot(step, step) > 0:
                jacobian += np.outer(change - jacobian @ step, step) / np.dot(step, step)
        previous = (initial.copy(), reached)
        initial = initial + np.linalg.solve(jacobian, target - reached)
        delay = delay + phase
        if not 0.1e-9 <= delay <= 4.5e-9:
            delay = 0.1e-9 + (delay - 0.1e-9) % (8 / (DIVIDE_NOMINAL * FREF))
    raise SystemExit(f"start not reached after {tries} runs: Vctrl {1e3 * (vctrl - vlock):.2f} mV, "
                     f"Vz {1e3 * (vz - vlock):.2f} mV, phase {phase * 1e12:.0f} ps")


def settle(corner, channel, stop=2.0e-6):
    """Closed-loop run from the calibrated band with the control node 60 mV off lock."""
    code = calibrated_band(corner, channel)
    vlock, kvco = locked_voltage(corner, code, channel)
    state = steady_state(corner, code, vlock + 0.06)
    delay, initial, start = calibrate_start(corner, code, channel, vlock, state)
    data = simulate(corner, "settle", code=code, stop=stop + TREF + 2e-9, vctrl=initial[0],
                    vz=initial[1], closed=True, channel=channel, delay=delay, state=state)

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
