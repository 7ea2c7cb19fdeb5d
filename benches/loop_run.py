"""Whole-loop transistor runs: oscillator running state, Vlock, start phase and settling."""
import os
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import measure
from oscillator import oscillator

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "build" / "logic" / "chortune_logic.so"
FREF = 26e6
TREF = 1 / FREF
CHANNELS = {2418e6: 0, 2444e6: 1, 2470e6: 2}
DIVIDE_NOMINAL = 94
TDIV = 8 / (DIVIDE_NOMINAL * FREF)
# A 10 ps limit moved settle_us by 14 ns and error_khz by 5.7 kHz against 4 ps at tt (README,
# time step), when Vlock and the start are found at the same step. At 15 and 20 ps the loop
# locks too far from the oscillator's own Vlock for the start check.
MAX_STEP = "10p"

# Logic clock-to-output delays at the flow's slow corner (ss_n40C_1v60, derated). Every output
# takes 1.8 ns, above fdiv_l's 1.66 ns, and mc another 1.0 ns for its hold buffer (2.77 ns).
LOGIC_DELAY = "1.8n"
MC_EXTRA_DELAY = "1.0n"

# The first reference edge, which releases the loop, comes this long after t = 0. The
# oscillator starts from its running state, and in a held run at tt its period frequency was
# within 0.55 MHz of where it settled at the start and within 0.08 MHz by 100 ns. A 0.5 MHz
# error moves the phase by 8 ps a reference period, against the 60 mV start's 170 ps.
PRE = 40e-9

# Vlock is read only once the oscillator's frequency moves by less than this from one
# reference period to the next.
DRIFT_LIMIT = 20e3

# Periods of the oscillator runs whose frequency is judged for drift
DRIFT_PERIODS = 4

SAVED = ["v(xtop.tank_p)", "v(xtop.tank_n)", "v(vctrl)", "v(vz)",
         "v(xtop.ref)", "v(xtop.fdiv)", "i(vsup)"]


@dataclass
class Corner:
    header: str
    netlist: str
    folder: Path
    vdd: float
    max_step: str = MAX_STEP

    @classmethod
    def from_environment(cls):
        try:
            return cls(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                       Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))
        except KeyError as missing:
            raise SystemExit(f"{missing} is not set: run this bench through signoff") from None


def bits(code):
    return [(code >> bit) & 1 for bit in (3, 2, 1, 0)]


def logic_lines(vdd, channel, code, force):
    """The logic in d_cosim, with its inputs and outputs bridged to the top level."""
    chan = CHANNELS[channel]
    inputs = {"chan1": chan >> 1, "chan0": chan & 1, "force": int(force)}
    inputs.update({f"band_in{3 - k}": b for k, b in enumerate(bits(code))})
    outputs = ["fdiv_l", "mc_l", "hold_l", "pump_en_l", "band3_l", "band2_l", "band1_l",
               "band0_l", "cal_done", "chan_error"] + [f"count{bit}" for bit in range(7, -1, -1)]
    driven = ["mc_early" if node == "mc_l" else node for node in outputs]
    lines = [f"v{node} {node} 0 {vdd * value:g}" for node, value in inputs.items()]
    lines += [
        "aadc [ref_l divclk_l logic_en chan1 chan0 force band_in3 band_in2 band_in1 band_in0]",
        "+ [d_ref d_divclk d_en d_chan1 d_chan0 d_force d_band_in3 d_band_in2 d_band_in1 d_band_in0] adc",
        f".model adc adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1p fall_delay=1p)",
        "alogic [d_ref d_divclk d_en d_chan1 d_chan0 d_force d_band_in3 d_band_in2 d_band_in1 d_band_in0]",
        "+ [" + " ".join(f"d_{node}" for node in driven) + "] logic",
        f'.model logic d_cosim simulation="{LOGIC}" delay={LOGIC_DELAY}',
        "amc d_mc_early d_mc_l mc_delay",
        f".model mc_delay d_buffer(rise_delay={MC_EXTRA_DELAY} fall_delay={MC_EXTRA_DELAY})",
        "adac [" + " ".join(f"d_{node}" for node in outputs) + "]",
        "+ [" + " ".join(outputs) + "] dac",
        f".model dac dac_bridge(out_low=0 out_high={vdd:g} t_rise=100p t_fall=100p)",
    ]
    return lines


def deck(corner, name, code, stop, vctrl, vz, mode, channel=2444e6, delay=0.5e-9,
         extra=(), max_step=None, state=None, release=None):
    """One run of the top level.

    mode "open": logic outputs held with the pump off, control nodes held through 1 kOhm.
    mode "closed": logic in d_cosim with force_band, control node held through 1 kOhm and
    stored node through 10 Ohm until 'release'. The 1 kOhm leaves the control node's ripple at
    twice the VCO frequency in place, whose rectification moves its mean by tens of mV.
    mode "search": logic in d_cosim running its search from power-up.
    """
    vdd = corner.vdd
    ref_start = PRE + delay if mode != "search" else 2e-9 + delay
    lines = [
        f"* chortune loop run {name}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {ROOT}/spice/chortune.spice",
        "",
        "xtop ref_in en fdiv_l mc_l hold_l pump_en_l band3_l band2_l band1_l band0_l",
        "+ ref_l divclk_l lo_p lo_n vctrl vz vdd 0 chortune",
        f"vsup vdd 0 {vdd}",
        "clo_p lo_p 0 50f",
        "clo_n lo_n 0 50f",
        "cref_l ref_l 0 5f",
        "cdivclk_l divclk_l 0 5f",
        "",
        "* crystal oscillator output",
        f"vref ref_source 0 pulse(0 {vdd} {ref_start:.5e} 0.5n 0.5n {TREF / 2 - 0.5e-9:.6e} {TREF:.6e})",
        "rref ref_source ref_in 50",
        "",
        "* bias enabled throughout, logic enabled just before the first reference edge",
        "* The logic's enable starts high for 0.2 ns, because Verilator applies the",
        "* asynchronous reset on a falling edge only.",
        f"ven en_source 0 {vdd}",
        "ren en_source en 1k",
        f"vlogic_en logic_en 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0 {ref_start - 1e-9:.5e} 0"
        f" {ref_start - 0.9e-9:.5e} {vdd})",
        "",
    ]
    if mode == "open":
        held = {"fdiv_l": 0, "mc_l": 0, "hold_l": 0, "pump_en_l": 0}
        held.update({f"band{3 - k}_l": b for k, b in enumerate(bits(code))})
        lines += [f"v{node} {node} 0 {vdd * value:g}" for node, value in held.items()]
        lines += ["* control and stored nodes held from the bench",
                  f"vhold_c hold_c 0 {vctrl:.6f}", "rhold_c hold_c vctrl 1k",
                  f"vhold_z hold_z 0 {vz:.6f}", "rhold_z hold_z vz 1k"]
    else:
        lines += logic_lines(vdd, channel, code, force=(mode == "closed"))
    if mode == "closed":
        gate = (f"pwl(0 1 {release:.5e} 1 {release + 0.1e-9:.5e} 0)" if release is not None
                else "1")
        lines += [
            "* control and stored nodes held from the bench until the loop starts",
            f"vhold_c hold_c 0 {vctrl:.6f}",
            f"vhold_z hold_z 0 {vz:.6f}",
            "shold_c hold_c vctrl hold_gate 0 control_switch",
            "shold_z hold_z vz hold_gate 0 stored_switch",
            f"vhold_gate hold_gate 0 {gate}",
            ".model control_switch sw(vt=0.5 vh=0.1 ron=1k roff=1e12)",
            ".model stored_switch sw(vt=0.5 vh=0.1 ron=10 roff=1e12)",
        ]
    out = corner.folder / f"{name}.dat"
    saved = SAVED + list(extra)
    lines += [
        "",
        "* tank kicked by 60 mV, slow oscillator nodes at their running state",
        f".ic v(vctrl)={vctrl:.6f} v(vz)={vz:.6f}"
        f" v(xtop.tank_p)={vdd + 0.03:g} v(xtop.tank_n)={vdd - 0.03:g}",
    ]
    lines += [f".ic v(xtop.{node})={value:.6f}" for node, value in sorted((state or {}).items())]
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "save " + " ".join(saved),
        f"tran 1p {stop:.6e} 0 {max_step or corner.max_step}",
        f"wrdata {out} " + " ".join(saved),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", out


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def one_thread(folder):
    """ngspice reads .spiceinit from its working folder, and every run keeps to one thread."""
    init = Path(folder) / ".spiceinit"
    if not init.exists():
        init.write_text("set num_threads=1\n")


# A run still going prints its CPU time this often
PROGRESS_S = 180


def process_cpu(pid):
    """CPU seconds of a running process, from /proc."""
    try:
        fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    except OSError:
        return float("nan")
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def ngspice(folder, name, simulated):
    """One batch run of NAME.sp in folder, with its name, length and CPU time on stderr."""
    one_thread(folder)
    before = child_cpu()
    with open(folder / f"{name}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
        while True:
            try:
                process.wait(timeout=PROGRESS_S)
                break
            except subprocess.TimeoutExpired:
                print(f"{name}: running, {process_cpu(process.pid) / 60:.1f} CPU-minutes so far",
                      file=sys.stderr, flush=True)
    print(f"{name}: {simulated * 1e9:.0f} ns simulated, {child_cpu() - before:.0f} CPU-s",
          file=sys.stderr, flush=True)
    return subprocess.CompletedProcess(process.args, process.returncode,
                                       (folder / f"{name}.log").read_text(), "")


def simulate(corner, name, **settings):
    text, out = deck(corner, name, **settings)
    (corner.folder / f"{name}.sp").write_text(text)
    if out.exists():
        out.unlink()
    run = ngspice(corner.folder, name, settings["stop"])
    if run.returncode != 0 or not out.exists():
        raise SystemExit(f"ngspice failed in {name}: see {name}.log")
    return measure.read_wrdata(out, ["time"] + SAVED + list(settings.get("extra", ())))


STEADY_DECK = """* oscillator running state
.include {header}
.include {netlist}
{oscillator}
vsup vdd 0 {vdd}
vhold hold 0 {vctrl}
rhold hold vctrl 1k
* the filter's own Cp, and the idle pump and OTA (160 fF, as in the search bench)
cload vctrl 0 360f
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


def oscillator_run(corner, name, code, vctrl, stop, start, state=None, max_step=None):
    """The oscillator alone from a kick of the tank: every node from 'start' to 'stop'."""
    vdd = corner.vdd
    out = corner.folder / f"{name}.dat"
    bands = "\n".join(f"vband{bit} band{bit} 0 {vdd * value:g}"
                      for bit, value in zip((3, 2, 1, 0), bits(code)))
    text = STEADY_DECK.format(header=corner.header, netlist=corner.netlist, vdd=vdd,
                              oscillator=oscillator(),
                              bands=bands, tank_p=vdd + 0.03, tank_n=vdd - 0.03, vctrl=vctrl,
                              stop=stop, start=start, max_step=max_step or corner.max_step, out=out)
    if state:
        text = text.replace(".control", "\n".join(
            f".ic v({node})={value:.6f}" for node, value in sorted(state.items())) + "\n.control")
    (corner.folder / f"{name}.sp").write_text(text)
    run = ngspice(corner.folder, name, stop)
    if run.returncode != 0 or not out.exists():
        raise SystemExit(f"ngspice failed in {name}: see {name}.log")
    with open(out) as handle:
        names = handle.readline().split()
        values = np.loadtxt(handle, ndmin=2)
    return names, values


def oscillator_nodes(names):
    return [column for column in names
            if (column.startswith(("xvco.", "xvcobuf.", "xbias.")) or column in ("vvar", "ivco", "ibuf"))
            and "#" not in column]


def steady_state(corner, code, vctrl, stop=250e-9, max_step=None, with_frequency=False,
                 periods=1):
    """Mean voltages of the oscillator's inner nodes once its bias networks have settled.

    The varactor gates settle with about 30 ns after the tank starts, and the off bank
    switch drains with about 100 ns. The prescaler is its input capacitance, the top level's
    wire loads are in place, and the control node is held through 1 kOhm with the filter's
    and pump's capacitance on it. The means are taken over the last 30 ns. With
    'with_frequency' the frequency of the last reference period comes too, and with 'periods'
    above one, the frequencies of that many reference periods back from the end.
    """
    first = stop - periods * TREF - 1e-9
    names, values = oscillator_run(corner, f"steady_{code}_{vctrl:.4f}_{stop * 1e9:.0f}", code,
                                   vctrl, stop, min(first, stop - 30e-9), max_step=max_step)
    time_axis = values[:, names.index("time")]
    last = time_axis >= stop - 30e-9
    state = {node: float(np.mean(values[last, names.index(node)]))
             for node in oscillator_nodes(names)}
    if not state:
        raise SystemExit(f"steady_{code}_{vctrl:.4f}: no oscillator node in the record")
    if not with_frequency:
        return state
    tank = values[:, names.index("tank_p")] - values[:, names.index("tank_n")]
    cycles = measure.crossings(time_axis, tank, 0.0, "rise")
    boundaries = stop - 0.5e-9 - TREF * np.arange(periods, -1, -1)
    _, freqs = measure.period_frequency(cycles, boundaries)
    if periods == 1:
        return state, float(freqs[-1])
    return state, freqs


def running_start(corner, code, vctrl, state, shots=2, length=20e-9):
    """Start voltages that put the oscillator's nodes at their settled means once it swings.

    The varactor gates and the off bank switch drains carry the tank's swing on nonlinear
    capacitance, so a start from their means moves them by up to 80 mV as the tank swings,
    and the frequency then starts 6 MHz high and settles over 150 ns (tt). Each shot restarts
    the oscillator alone with the loop runs' kick and moves every node's start by what its mean
    over the first 2 to 12 ns missed.
    """
    start = dict(state)
    for shot in range(shots):
        names, values = oscillator_run(corner, f"shot_{code}_{vctrl:.4f}_{shot}", code, vctrl,
                                       length, 0.0, start)
        time_axis = values[:, names.index("time")]
        early = (time_axis > 2e-9) & (time_axis < 12e-9)
        for node in start:
            start[node] += state[node] - float(np.mean(values[early, names.index(node)]))
    return start


def vco_cycles(data):
    return measure.crossings(data["time"], data["v(xtop.tank_p)"] - data["v(xtop.tank_n)"],
                             0.0, "rise")


def calibrated_band(corner, channel, frequency):
    """Highest code whose frequency at mid-supply is at least the channel, by four trials.

    The trials run the oscillator, its buffer and the bias alone, which is enough to pick
    the band. Vlock is then found on the whole netlist.
    """
    code = 0
    for bit in (8, 4, 2, 1):
        if frequency(code | bit, corner.vdd / 2) >= channel:
            code |= bit
    return code


def oscillator_vlock(corner, code, channel, frequency, tries=6, close=0.1e6):
    """Control voltage of the channel on the oscillator alone, within 0.1 MHz, and its Kvco.

    The oscillator alone carries the top level's loads and wire loads, and at tt it settled
    within 25 kHz of the whole netlist held open at the same control voltage.
    """
    points = [(v, frequency(code, v)) for v in (corner.vdd / 2, corner.vdd / 2 + 0.1)]
    for _ in range(tries):
        (v1, f1), (v2, f2) = points[-2:]
        target = float(np.clip(measure.secant(v1, f1, v2, f2, channel), 0.3, corner.vdd - 0.3))
        points.append((target, frequency(code, target)))
        if abs(points[-1][1] - channel) < close:
            break
    else:
        raise SystemExit(f"no control voltage gives {channel / 1e6:.1f} MHz in band {code} "
                         f"within {close / 1e3:.0f} kHz after {tries} steps")
    (v1, f1), (v2, f2) = points[-2:]
    return target, (f2 - f1) / (v2 - v1)


def settled_vlock(corner, code, vlock, freqs, stops=(250e-9, 400e-9)):
    """Drift of the oscillator at Vlock over its last reference periods, and the run's length,
    once the drift is under the limit: Vlock counts only then. 'freqs' are the period
    frequencies of the first stop's run. A run that still drifts is run again longer."""
    for stop in stops:
        if stop != stops[0]:
            _, freqs = steady_state(corner, code, vlock, stop=stop, with_frequency=True,
                                    periods=DRIFT_PERIODS)
        try:
            measure.settled_from(freqs, DRIFT_LIMIT)
        except measure.MeasureError as error:
            print(f"vlock: {error}", file=sys.stderr, flush=True)
            continue
        return float(abs(freqs[-1] - freqs[-2])), stop
    raise SystemExit(f"oscillator at Vlock still drifting after {stops[-1] * 1e9:.0f} ns")


def pump_current(corner, vctrl):
    """Icp at the control voltage, the mean of up and down from the model's DC sweep of the
    same blocks."""
    sys.path.insert(0, str(ROOT / "model"))
    import parameters as model_parameters

    voltages, up, down = model_parameters.pump_dc(corner)
    return float(np.interp(vctrl, voltages, (np.asarray(up) + np.asarray(down)) / 2))


def block_run(corner, vctrl, delay, name, periods=2):
    """Pump charge a reference period and the skew at the phase detector's inputs, from bias,
    phase detector, pump and OTA alone, with fdiv's source 'delay' after ref's."""
    template = (ROOT / "benches" / "pump_charge.sp").read_text()
    stop = (periods + 1) * TREF
    out = corner.folder / f"{name}.dat"
    text = template.format(header=corner.header, netlist=corner.netlist, vdd=corner.vdd,
                           vctrl=vctrl, period=TREF, high=TREF / 2 - 0.1e-9, stop=stop,
                           out=out, div_start=TREF + delay)
    (corner.folder / f"{name}.sp").write_text(text)
    if out.exists():
        out.unlink()
    run = ngspice(corner.folder, name, stop)
    if run.returncode != 0 or not out.exists():
        raise SystemExit(f"ngspice failed in {name}: see {name}.log")
    data = measure.read_wrdata(out, ["time", "i(vctrl)", "v(ref)", "v(fdiv)"])
    return measure.block_charge(data, corner.vdd, periods, TREF)


def locked_skew(corner, vctrl, icp, runs=5, close=2e-15, reach=0.3e-9, lag=85e-12,
                first=-250e-12, gain=0.8):
    """Skew at which the pump and phase detector deliver no charge a period into the loop
    filter.

    The first run lies about 100 ps on the side where a start above Vlock takes the loop
    (zero charge near -150 ps at tt), so the model's charge table reaches over the settling
    excursion. Into the filter the charge rises by about 0.8 Icp a second of skew near lock
    at tt, so the second run takes that slope and every later one the secant through the two
    runs nearest zero charge. fdiv's driver leads ref's buffer by about 85 ps at tt, and each
    run corrects that lag by what the last one measured. The runs stop once one delivers
    under 2 fC.
    """
    points = []
    delay = lag + first
    while True:
        skew, charge = block_run(corner, vctrl, delay, f"block_{len(points)}")
        if not np.isfinite([skew, charge]).all():
            raise measure.MeasureError(f"block_{len(points)}: no charge or skew in the record")
        points.append((skew, charge))
        lag = delay - skew
        near = sorted(points, key=lambda point: abs(point[1]))[:2]
        slope = gain * icp
        if len(near) == 2 and abs(near[0][0] - near[1][0]) > 2e-12:
            secant = (near[0][1] - near[1][1]) / (near[0][0] - near[1][0])
            if 0.5 * icp < secant < 10 * icp:
                slope = secant
        aim = near[0][0] - near[0][1] / slope
        if abs(charge) < close or len(points) == runs:
            break
        delay = float(np.clip(aim, -reach, reach)) + lag
    return {"aim": aim, "charge": near[0][1], "slope": slope, "runs": len(points)}


def first_edges(data, vdd):
    """Reference edges at the phase detector, and the fdiv edges."""
    ref_edges = measure.crossings(data["time"], data["v(xtop.ref)"], vdd / 2, "rise")
    fdiv_edges = measure.crossings(data["time"], data["v(xtop.fdiv)"], vdd / 2, "rise")
    if ref_edges.size < 2 or fdiv_edges.size < 1:
        raise measure.MeasureError("no compared edge in the record")
    return ref_edges, fdiv_edges


# Both filter nodes start this far from the oscillator's own Vlock, on the side that the model
# finds slower. The loop locks up to a few mV from that Vlock, so against the loop's own locked
# value the start lies within 57 to 63 mV, which the bench checks after the run.
START = 0.0585
SIDES = (1, -1)

# The bench's holds open as the logic releases the pump, its clock-to-output delay after the
# first reference edge
RELEASE_DELAY = float(LOGIC_DELAY.removesuffix("n")) * 1e-9

# A start run ends this long after the first compared reference edge, on a 10 ps grid, since
# three runs stopped with a time step too small exactly at an unrounded stop
START_TAIL = 4e-9


def held_start(data, vdd):
    """Control node, stored node and fdiv-to-ref offset at the first compared edge."""
    ref_edges, fdiv_edges = first_edges(data, vdd)
    edge = ref_edges[1]
    # Vctrl carries a ripple at twice the VCO frequency from the varactor wells
    near = (data["time"] >= edge - 2e-9) & (data["time"] <= edge)
    if near.sum() < 10:
        raise measure.MeasureError("too few points before the first compared edge")
    return (float(np.mean(data["v(vctrl)"][near])), float(np.mean(data["v(vz)"][near])),
            float(fdiv_edges[0] - edge))


def aligned_start(corner, code, channel, vlock, side, state, delay, aim, tries=5):
    """Held voltages and reference delay that put both nodes 58.5 mV from vlock on 'side' at
    the first compared edge, and the first fdiv edge 'aim' after that edge.

    The release crosses into divclk, so the first fdiv edge lands within one divclk period that
    depends on where the release falls against divclk. Moving the reference moves the compared
    edge one for one until the release passes a divclk edge, where the offset jumps by a divclk
    period. An aim past the end of that window is met by a jump; the end then lies between the
    last two tries, and the aim is moved to the middle of them, until a try lands on it. The
    held voltages are corrected by what the previous try missed, since both nodes move a little
    between the release and the compared edge.
    """
    target = vlock + side * START
    vctrl0, vz0 = target, target
    last = None
    for attempt in range(tries):
        if delay < 0 or delay > 2 * TDIV:
            shift = TDIV * np.floor(delay / TDIV)
            delay -= shift
            last = None if last is None else (last[0] - shift, last[1])
        start = PRE + delay
        data = simulate(corner, f"start_{attempt}", code=code,
                        stop=round(start + TREF + START_TAIL, 11), vctrl=vctrl0, vz=vz0,
                        mode="closed", channel=channel, delay=delay, state=state,
                        release=start + RELEASE_DELAY)
        vctrl, vz, phase = held_start(data, corner.vdd)
        jumped = last is not None and abs(phase - (last[1] - (delay - last[0]))) > TDIV / 2
        if jumped:
            end = last[1] - (delay - last[0])
            aim = (last[1] + end) / 2
            delay = (last[0] + delay) / 2
        else:
            last = (delay, phase)
            miss = phase - aim
            if abs(miss) < 40e-12 and not measure.check_start(vctrl, vz, vlock, side):
                return delay, (vctrl0, vz0), aim, attempt + 1
            delay += miss
        vctrl0 += target - vctrl
        vz0 += target - vz
    raise SystemExit(f"start not reached after {tries} runs: Vctrl {1e3 * (vctrl - vlock):.2f} mV, "
                     f"Vz {1e3 * (vz - vlock):.2f} mV, first fdiv edge "
                     f"{(phase - aim) * 1e12:.0f} ps from its aim")


def settle(corner, channel, length=2.0e-6):
    """Closed-loop run from the calibrated band, with both filter nodes at rest 60 mV from lock
    and released by the logic, on the side and at the release phase that the model finds
    slowest."""
    cpu_start = child_cpu()
    cache = {}

    def frequency(code, vctrl):
        key = (code, round(vctrl, 6))
        if key not in cache:
            cache[key] = steady_state(corner, code, vctrl, with_frequency=True,
                                      periods=DRIFT_PERIODS)
        return float(cache[key][1][-1])

    # band, Vlock and the running state at Vlock on the oscillator alone
    code = calibrated_band(corner, channel, frequency)
    vlock, kvco = oscillator_vlock(corner, code, channel, frequency)
    drift, held_ns = settled_vlock(corner, code, vlock, cache[(code, round(vlock, 6))][1])
    icp = pump_current(corner, vlock)

    # the pump's charge against skew for the model, from the pump and phase detector alone
    locked = locked_skew(corner, vlock, icp)

    # the model's slowest start, over both sides and one divclk period of release phases
    model = ModelLoop(corner, channel, code, vlock, kvco, icp, locked["runs"])
    first_ref = PRE + 0.5e-9
    worst, sweep = model.worst_start(first_ref, first_ref + RELEASE_DELAY, length)
    side = worst["side"]

    # the transistors from that start
    held = vlock + side * START
    state = running_start(corner, code, held, steady_state(corner, code, held))
    delay, (vctrl0, vz0), aim, alignments = aligned_start(corner, code, channel, vlock, side,
                                                          state, 0.5e-9, worst["phase"])
    start = PRE + delay
    aligned = child_cpu()
    data = simulate(corner, "settle", code=code, stop=start + length + TREF + 2e-9,
                    vctrl=vctrl0, vz=vz0, mode="closed", channel=channel, delay=delay,
                    state=state, release=start + RELEASE_DELAY)
    finished = child_cpu()

    # The start against the loop's own locked value: Vctrl's mean over the last 0.5 us less
    # what the frequency still misses there over Kvco. Vz is no measure of it while the loop
    # is off its channel, since the current through Rz then holds Vz away from Vctrl.
    cycles = vco_cycles(data)
    end = (data["time"] >= start + length - 0.5e-6) & (data["time"] <= start + length)
    locked_vctrl = measure.locked_voltage(
        float(np.mean(data["v(vctrl)"][end])),
        measure.mean_frequency(cycles, start + length - 0.5e-6, start + length), channel, kvco)
    vctrl, vz, phase = held_start(data, corner.vdd)
    problems = measure.check_start(vctrl, vz, locked_vctrl, side, over=0.003)
    if abs(phase - aim) >= 50e-12:
        problems.append(f"first fdiv edge {(phase - aim) * 1e12:.0f} ps from its aim")
    if problems:
        raise SystemExit("settling start out of range: " + "; ".join(problems))

    figures = {
        "band_code": code,
        "vlock_v": vlock,
        "held_drift_khz": drift / 1e3,
        "held_run_ns": held_ns * 1e9,
        "kvco_mhz_v": kvco / 1e6,
        "icp_ua": 1e6 * icp,
        "start_side": side,
        "start_phase_ps": 1e12 * phase,
        "model_worst_phase_ps": 1e12 * worst["phase"],
        "start_aim_ps": 1e12 * aim,
        "alignment_runs": alignments,
        "block_zero_ps": 1e12 * locked["aim"],
        "block_charge_fc": 1e15 * locked["charge"],
        "block_slope_ua": 1e6 * locked["slope"],
        "block_runs": locked["runs"],
        "model_worst_us": worst["settle"] * 1e6,
    }
    figures.update({f"model_sweep_{'above' if s > 0 else 'below'}_us": max(
        case["settle"] for case in sweep if case["side"] == s) * 1e6 for s in SIDES})
    ref_edges, fdiv_edges = first_edges(data, corner.vdd)
    compared = ref_edges[1:]
    mids, freqs = measure.period_frequency(cycles, compared)
    settled = measure.settled_or_end(mids, freqs, channel, 100e3, start + length)
    mean = measure.mean_frequency(cycles, start + 1.5e-6, start + length)
    tail = (fdiv_edges > start + length - 0.5e-6) & (fdiv_edges < start + length)
    lock_phase = [fdiv - compared[np.argmin(np.abs(compared - fdiv))] for fdiv in fdiv_edges[tail]]
    if not lock_phase:
        raise SystemExit("no fdiv edge in the last 0.5 us")
    # the phase of the last 0.5 us is the locked phase only where the loop has settled
    if settled is not None:
        figures.update({"lock_phase_ps": 1e12 * float(np.mean(lock_phase)),
                        "start_offset_ps": 1e12 * (phase - float(np.mean(lock_phase)))})
    figures.update({
        "locked_vctrl_v": locked_vctrl,
        "end_vz_v": float(np.mean(data["v(vz)"][end])),
        "vlock_error_mv": 1e3 * (vlock - locked_vctrl),
        "start_vctrl_mv": 1e3 * (vctrl - locked_vctrl),
        "start_vz_mv": 1e3 * (vz - locked_vctrl),
        "settled_in_record": int(settled is not None),
        "settle_us": ((settled if settled is not None else start + length) - start) * 1e6,
        "error_khz": abs(mean - channel) / 1e3,
        "power_mw": 1e3 * measure.power(data["time"], data["i(vsup)"], corner.vdd,
                                        start + 1.5e-6, start + length),
        "preparation_cpu_min": (aligned - cpu_start) / 60,
        "main_cpu_min": (finished - aligned) / 60,
        "preparation_share_pct": 100 * (aligned - cpu_start) / (finished - aligned),
    })

    # The model from the transistors' own start, for the agreement row. A model that fails
    # leaves the row without a value and must not take the transistors' own figures with it.
    try:
        figures.update(model.agreement(ref_edges[0], start, length, figures))
    except (SystemExit, Exception) as error:
        print(f"model agreement not measured: {error}", file=sys.stderr, flush=True)
    return figures, data


# The model's phase detector overlap and prescaler delay only place its pulses and edges in
# time. The settle bench measures neither, so the typical values of the pfd bench (0.72 ns)
# and of the model bench's prescaler run (0.42 ns) stand for them.
MODEL_OVERLAP = 0.72e-9
MODEL_PRESCALER_DELAY = 0.42e-9

# The model's release sweep: phases over one divclk period, each run long enough to read a
# settling time well past the row's 1.5 us
SWEEP_PHASES = 8
SWEEP_LENGTH = 4e-6


class ModelLoop:
    """The real-number model filled with this bench's own figures: the oscillator as a line
    through the channel at Vlock with the bench's Kvco, Icp, and the block runs' charge against
    skew. Two short runs add the filter with the oscillator's load on Vctrl and the slow share
    of the varactors' response."""

    def __init__(self, corner, channel, code, vlock, kvco, icp, runs):
        sys.path.insert(0, str(ROOT / "model"))
        import parameters
        import simulate

        self.simulate = simulate
        self.parameters = parameters
        self.corner, self.channel, self.code, self.vlock = corner, channel, code, vlock
        self.folder = corner.folder / "model"
        self.points = []
        for run in range(runs):
            record = measure.read_wrdata(corner.folder / f"block_{run}.dat",
                                         ["time", "i(vctrl)", "v(ref)", "v(fdiv)"])
            self.points.append(measure.block_charge(record, corner.vdd, 2, TREF))
        rz, cz, cp = parameters.filter_loads(corner, vlock, code)
        share, tau = parameters.varactor(corner, code, vlock)
        self.cp = cp
        self.share, self.tau = share, tau
        voltages = [vlock - 0.3, vlock, vlock + 0.3]
        self.values = parameters.fixed_values()
        self.values.update({
            "VDD": corner.vdd, "VCTRL": voltages,
            "FREQUENCY": [channel + kvco * (v - vlock) for _ in range(16) for v in voltages],
            "PUMP_VCTRL": [0.2, corner.vdd - 0.2], "IUP": [icp, icp], "IDN": [icp, icp],
            "CHARGE_VCTRL": vlock,
            "RZ": rz, "CZ": cz, "CP": cp, "OVERLAP": MODEL_OVERLAP,
            "PRESCALER_DELAY": MODEL_PRESCALER_DELAY,
            "HOLD_VOLTAGE": corner.vdd / 2, "HOLD_RESISTANCE": 500.0, "STARTUP_TIME": 0.0,
            "VARACTOR_SHARE": share, "VARACTOR_TAU": tau,
        })
        self.executable = None

    def charge_table(self, shift):
        """The block runs' charge against skew, moved by 'shift'."""
        table = []
        for skew, charge in sorted(self.points):
            if not table or skew - table[-1][0] > 2e-12:
                table.append((skew + shift, charge))
        if len(table) < 2:
            raise SystemExit("model: fewer than two distinct block runs for the charge table")
        self.values.update({"CHARGE_SKEW": [skew for skew, _ in table],
                            "CHARGE": [charge for _, charge in table]})

    def run(self, name, first_ref, release, vctrl, vz, start_delay, stop):
        index = self.parameters.CHANNELS.index(self.channel)
        return self.simulate.run_model(self.executable, self.folder, name, channel=index,
                                       code=self.code, first_ref=first_ref, held_until=release,
                                       vctrl=vctrl, vz=vz, start_delay=start_delay, stop=stop)

    def worst_start(self, first_ref, release, length):
        """Settling of both sides over SWEEP_PHASES release phases, and the slowest case."""
        self.charge_table(0.0)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.parameters.write_package(self.folder, self.values)
        self.executable = self.simulate.compile_model(self.folder, "settle_tb")
        cases = []
        for side in SIDES:
            for step in range(SWEEP_PHASES):
                held = self.vlock + side * START
                record = self.run(f"sweep_{'above' if side > 0 else 'below'}_{step}", first_ref,
                                  release, held, held, 2e-9 + step * TDIV / SWEEP_PHASES,
                                  first_ref + SWEEP_LENGTH + TREF)
                if record["ref"].size < 2 or record["fdiv"].size < 1:
                    raise SystemExit("model: no compared edge in a sweep run")
                mids, freqs = measure.period_frequency(record["vco"], record["ref"][1:])
                settled = measure.settled_or_end(mids, freqs, self.channel, 100e3,
                                                 first_ref + SWEEP_LENGTH)
                cases.append({"side": side, "phase": record["fdiv"][0] - record["ref"][1],
                              "settle": (first_ref + SWEEP_LENGTH if settled is None else settled)
                              - first_ref,
                              "error": measure.tail_error(mids, freqs, self.channel,
                                                          first_ref + length - 0.5e-6,
                                                          first_ref + length)})
        return measure.slowest(cases), cases

    def agreement(self, first_ref, start, length, figures):
        """Settling and locked error of the model from the start that the transistors had at
        their first compared edge, measured as the transistors' record is. Where the
        transistors settled, the charge table is moved so that it delivers nothing at the skew
        where they locked. The model runs SWEEP_LENGTH, so that it gives a settling time where
        the transistors have none in their record; the agreement figure needs both."""
        self.charge_table((figures["lock_phase_ps"] - figures["block_zero_ps"]) * 1e-12
                          if "lock_phase_ps" in figures else 0.0)
        try:
            record = self.simulate.settle_run(
                self.folder, self.values, self.code, self.channel, first_ref,
                held_until=start + RELEASE_DELAY,
                vctrl=self.vlock + figures["start_vctrl_mv"] / 1e3,
                vz=self.vlock + figures["start_vz_mv"] / 1e3,
                start_phase=figures["start_phase_ps"] / 1e12,
                stop=start + SWEEP_LENGTH + TREF + 2e-9)
            mids, freqs = measure.period_frequency(record["vco"], record["ref"][1:])
            settled = measure.settled_or_end(mids, freqs, self.channel, 100e3,
                                             start + SWEEP_LENGTH)
            tail = measure.tail_error(mids, freqs, self.channel, start + length - 0.5e-6,
                                      start + length)
            time, control = record["ripple"].T
            near = (time >= record["ref"][1] - 2e-9) & (time < record["ref"][1])
            if near.sum() < 10:
                raise measure.MeasureError("too few Vctrl points before the first compared edge")
        except measure.MeasureError as error:
            raise SystemExit(f"model: {error}") from None
        if settled is None:
            raise SystemExit(f"model: still outside 100 kHz {SWEEP_LENGTH * 1e6:.0f} us after "
                             "the start")
        model_us = (settled - start) * 1e6
        result = {"model_settle_us": model_us,
                  "model_error_khz": tail / 1e3,
                  "model_start_vctrl_mv": 1e3 * (float(np.mean(control[near])) - self.vlock),
                  "model_start_phase_ps": 1e12 * (record["fdiv"][0] - record["ref"][1]),
                  "model_cp_pf": self.cp * 1e12,
                  "model_varactor_share": self.share,
                  "model_varactor_tau_ns": self.tau * 1e9}
        if figures["settled_in_record"]:
            result["model_error_pct"] = (100 * abs(model_us - figures["settle_us"])
                                         / figures["settle_us"])
        else:
            print("model agreement not measured: the transistors are still outside 100 kHz at "
                  "the end of their record", file=sys.stderr, flush=True)
        return result


def plain_deck(corner, deck, name, simulated):
    """A plain bench deck of benches/ run from a command bench at this corner, in a folder of
    its own, which is returned."""
    folder = corner.folder / name
    folder.mkdir(exist_ok=True)
    body = (ROOT / deck).read_text().split("\n", 1)[1]
    (folder / f"{name}.sp").write_text(
        f"* {name} at this corner\n.include {corner.header}\n.include {corner.netlist}\n{body}")
    run = ngspice(folder, name, simulated)
    if run.returncode != 0:
        raise SystemExit(f"ngspice failed in {name}: see {name}/{name}.log")
    return folder
