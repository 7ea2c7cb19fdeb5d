#!/usr/bin/env python3
"""Start-up after enable: bias, VCO amplitude and Vctrl held at the hold voltage."""
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import loop_run  # noqa: E402
import measure  # noqa: E402
from oscillator import oscillator  # noqa: E402

ENABLE = 20e-9
STOP = 800e-9
SAVED = ["v(tank_p)", "v(tank_n)", "v(vctrl)", "v(vz)", "i(vsup)"]

DECK = """* chortune start-up from enable
.include {header}
.include {netlist}
{oscillator}
xfilter vctrl vz 0 filter
xhold hold vctrl vz vdd 0 vhold
xlogicbuf 0 0 hold_l 0 band3_l band2_l band1_l band0_l 0
+ fdiv mc hold pump_en band3 band2 band1 band0 divclk_l vdd 0 logicbuf
vsup vdd 0 {vdd}

* enable and hold from the logic, band 8
ven en_source 0 pwl(0 0 {enable} 0 {enable_end} {vdd})
ren en_source en 1k
vhold_l hold_l 0 {vdd}
vband3 band3_l 0 {vdd}
vband2 band2_l 0 0
vband1 band1_l 0 0
vband0 band0_l 0 0

.ic v(vctrl)=0 v(vz)=0
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save {saved}
tran 10p {stop} 0 20p
wrdata {out} {saved}
.endc
.end
"""


def moving_average(time, values, span):
    """Trailing mean over 'span' seconds, for records with ripple at the VCO frequency."""
    step = max(1, int(round(span / np.median(np.diff(time)))))
    total = np.concatenate([[0.0], np.cumsum(values)])
    index = np.arange(values.size)
    first = np.maximum(index - step + 1, 0)
    return (total[index + 1] - total[first]) / (index + 1 - first)


def last_entry(time, outside, what):
    """Time of the first sample after the last one outside the band."""
    if outside.size and outside[-1] + 1 >= time.size:
        raise measure.MeasureError(f"{what} has not settled at the end of the record")
    return time[outside[-1] + 1] if outside.size else None


def ready_time(time, tank, vctrl, icurrent, vdd, enable):
    """Latest of: supply current, tank amplitude and Vctrl reaching their final values."""
    after = time >= enable
    final_window = time >= time[-1] - 100e-9
    # Vctrl carries a ripple at twice the VCO frequency from the varactor wells
    vctrl = moving_average(time, vctrl, 2e-9)
    hold = float(np.mean(vctrl[final_window]))
    settled_v = np.nonzero(after & (np.abs(vctrl - hold) > 5e-3))[0]
    t_vctrl = last_entry(time, settled_v, "Vctrl") or enable

    peaks = measure.crossings(time, np.gradient(tank, time), 0.0, "fall")
    if peaks.size < 20:
        raise measure.MeasureError("the VCO did not start")
    amplitude = np.interp(peaks, time, tank)
    final_amp = float(np.mean(amplitude[peaks >= time[-1] - 100e-9]))
    low = np.nonzero(np.abs(amplitude - final_amp) > 0.05 * final_amp)[0]
    t_amp = last_entry(peaks, low, "the VCO amplitude") or peaks[0]

    current = np.abs(icurrent)
    final_i = float(np.mean(current[final_window]))
    smooth = moving_average(time, current, 1e-9)
    off = np.nonzero(after & (np.abs(smooth - final_i) > 0.05 * final_i))[0]
    t_current = last_entry(time, off, "the supply current") or enable
    return {
        "vctrl_us": (t_vctrl - enable) * 1e6,
        "amplitude_us": (t_amp - enable) * 1e6,
        "current_us": (t_current - enable) * 1e6,
        "ready_us": (max(t_vctrl, t_amp, t_current) - enable) * 1e6,
        "hold_v": hold,
        "amplitude_v": final_amp / 2,
        "current_ma": final_i * 1e3,
    }


def main():
    corner = loop_run.Corner.from_environment()
    header, netlist, folder, vdd = corner.header, corner.netlist, corner.folder, corner.vdd
    out = folder / "startup.dat"
    saved = " ".join(SAVED)
    (folder / "startup.sp").write_text(DECK.format(
        header=header, netlist=netlist, vdd=vdd, oscillator=oscillator("en"), enable=ENABLE, enable_end=ENABLE + 0.1e-9,
        stop=STOP, saved=saved, out=out))
    loop_run.one_thread(folder)
    run = subprocess.run(["ngspice", "-b", "startup.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "startup.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not out.exists():
        raise SystemExit("ngspice failed: see startup.log")
    data = measure.read_wrdata(out, ["time"] + SAVED)
    figures = ready_time(data["time"], data["v(tank_p)"] - data["v(tank_n)"], data["v(vctrl)"],
                         data["i(vsup)"], vdd, ENABLE)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
